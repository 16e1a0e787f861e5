# Every deck a block bench runs, written for reading and not run: make deck-dco CORNER=ss_cold (build/decks/dco-ss_cold).
DECK_BENCHES = dco divider divider_rates postdiv power dtc dtc_step dcc dcc_ratios detector

.PHONY: $(addprefix deck-,$(DECK_BENCHES))
$(addprefix deck-,$(DECK_BENCHES)): deck-%:
	PYTHONPATH=. $(PYTHON) -m sulvo.decks $* $(CORNER) build/decks/$*-$(CORNER)

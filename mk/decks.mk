# Every deck a bench runs, written and not run, ready for plain ngspice in its folder (header with the kit's models
# at the corner, cells, .spiceinit): make deck-dco CORNER=ss_cold, then cd build/decks/dco-ss_cold && ngspice -b dco_fine.sp
# dtc_step and dcc_ratios are the code steps and divided ratios that the dtc and dcc benches run.
DECK_BENCHES = loop model dco dco_top divider divider_rates postdiv power dtc dtc_step dcc dcc_ratios detector ldo

.PHONY: $(addprefix deck-,$(DECK_BENCHES))
## deck-{DECK_BENCHES} CORNER=c: write the {} decks at one corner into build/decks/{}-c
$(addprefix deck-,$(DECK_BENCHES)): deck-%: layout
	PYTHONPATH=. $(PYTHON) -m sulvo.decks $* $(CORNER) build/decks/$*-$(CORNER)

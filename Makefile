# Sulvo: build the logic's d_cosim model and the drawn DTC, run the tests, one bench at a time, and the sign-off.
# make help lists every target: each rule's "## TARGET: what it does" comment on the line before it, in this
# file and mk/*.mk; {LIST} in a comment's target stands for each word of that make variable.
PYTHON ?= python3
CORNER ?= tt
CORNERS = tt ss_cold ff_hot
# The [[bench]] entries of signoff/sulvo.toml: those run at a corner, and those with no_corners
BENCHES = loop model divider divider_rates dtc detector dco dco_top spur power dcc postdiv ldo supply_transfers vref dco_crossings
ONE_BENCHES = reset logic

# mk/*.mk: the d_cosim build, the layout, the decks and each block's long runs.
include $(sort $(wildcard mk/*.mk))

.DEFAULT_GOAL := all
.PHONY: all help test signoff flow $(BENCHES) $(ONE_BENCHES)
## all: the d_cosim model of the logic (make cosim)
all: cosim

# Lists to expand in the help lines ({BENCHES} and so on)
HELP_LISTS = BENCHES ONE_BENCHES DECK_BENCHES CORNERS
## help: this list, from the makefiles' ## comments
help:
	@awk -v lists='$(foreach v,$(HELP_LISTS),$(v)=$($(v));)' -f mk/help.awk $(MAKEFILE_LIST)

## test: the unit tests, as CI runs them (builds cosim first; ~1.5 min here)
test: cosim
	$(PYTHON) -m pytest -q tests

## {BENCHES} CORNER=c: the {} bench at one corner (tt, ss_cold, ff_hot): signoff sim into build/sim/{}-c
$(BENCHES): cosim layout
	signoff sim signoff/sulvo.toml $@ --corner $(CORNER) --out build/sim/$@-$(CORNER)

## {ONE_BENCHES}: the {} bench on the RTL in Icarus, no corner: signoff sim into build/sim/{}
$(ONE_BENCHES):
	signoff sim signoff/sulvo.toml $@ --out build/sim/$@

## flow: the logic through the OpenROAD flow on four threads, its sign-off timing and power in tracking, no corner: signoff sim into build/sim/flow
flow:
	signoff sim signoff/sulvo.toml flow --out build/sim/flow

## signoff: the whole sign-off, sulvo (~45 min here on 8 cores) then sulvo_dtc; CI runs the two side by side
signoff: cosim layout
	signoff run signoff/sulvo.toml
	signoff run signoff/sulvo_dtc.toml

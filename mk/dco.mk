# DCO range at every crossing: the slowest and fastest codes in the whole analog top at 1.71 and 1.89 V and -40, 27
# and 125 C, at the three corners' transistors and passives (18 crossings, two decks each, eight at a time).
# Record its figures, failures too, in the DCO note.
DCO_CROSSINGS_TEMPS ?= -40,27,125
DCO_CROSSINGS_VDDS ?= 1.71,1.89

.PHONY: dco-crossings
## dco-crossings: the DCO's slowest and fastest codes in the analog top at every crossing of supply, temperature and corner
dco-crossings: cosim
	signoff sim signoff/sulvo.toml dco_crossings --corner tt,ss_cold,ff_hot --at temp=$(DCO_CROSSINGS_TEMPS) \
	  --at vdd=$(DCO_CROSSINGS_VDDS) -j 8 --out build/sim/dco-crossings

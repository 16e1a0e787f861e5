# Corrector long sweep: dcc_ratios (in the dcc bench) with 10 us at each post-divider ratio (72 min at tt), one ratio a run so each
# stays inside the bench's time-out. Record its figures, failures too, in the corrector's note.
DCC_LONG_US ?= 10
DCC_LONG_RATIOS = 2 4 8

.PHONY: dcc-long
## dcc-long CORNER=c: the corrector's divided ratios at 10 us each, one ratio a run (72 min at tt)
dcc-long: cosim
	@for ratio in $(DCC_LONG_RATIOS); do \
	  SIGNOFF_DIV_RUN_US=$(DCC_LONG_US) SIGNOFF_DIV_RATIOS=$$ratio \
	    signoff sim signoff/sulvo.toml dcc --samples 0 --corner $(CORNER) \
	    --out build/sim/dcc_ratios-$(DCC_LONG_US)us-div$$ratio-$(CORNER) || status=1; \
	done; exit $${status:-0}

# Corrector yield: 30 mismatch samples of another draw than the sign-off's (--seed) at one corner and both input
# duties, into build/sim/dcc-yield-sSEED-CORNER, every run from the power-up preset (the sign-off's runs start most
# cases from a known-good charge). Record its figures, failures too, in the corrector's note.
DCC_YIELD_SEED ?= 1
DCC_YIELD_SAMPLES ?= 30
DCC_YIELD_DUTIES ?= 0.4,0.6
DCC_YIELD_OUT ?= build/sim/dcc-yield-s$(DCC_YIELD_SEED)-$(CORNER)

.PHONY: dcc-yield
## dcc-yield CORNER=c: the corrector on 30 mismatch samples of another draw, both input duties
dcc-yield: cosim
	SIGNOFF_DCC_START=preset signoff sim signoff/sulvo.toml dcc --corner $(CORNER) --samples $(DCC_YIELD_SAMPLES) --seed $(DCC_YIELD_SEED) \
	  --at duty_in=$(DCC_YIELD_DUTIES) -j 2 --out $(DCC_YIELD_OUT)

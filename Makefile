# Sulvo: build the logic's d_cosim model, run the tests, the benches one at a time, and sign-off.
PYTHON ?= python3
CORNER ?= tt
BENCHES = loop dco divider divider_rates dtc detector postdiv dcc power spur

# mk/*.mk: the d_cosim build and each block's long sweeps; a file may add its bench to BENCHES.
include $(sort $(wildcard mk/*.mk))

.PHONY: all test signoff $(BENCHES)
all: cosim

test: cosim
	$(PYTHON) -m pytest -q tests

# One bench at one corner, in its own run folder: make dco CORNER=ff_hot
$(BENCHES): cosim layout
	signoff sim signoff/sulvo.toml $@ --corner $(CORNER) --out build/sim/$@-$(CORNER)

signoff: cosim layout
	signoff run signoff/sulvo.toml
	signoff run signoff/sulvo_dtc.toml

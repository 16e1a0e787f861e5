# Sulvo: build the logic's d_cosim model, run the tests, the benches one at a time, and sign-off.
PYTHON ?= python3
CORNER ?= tt
BENCHES = loop dco divider dtc detector postdiv dcc power

.PHONY: all test signoff $(BENCHES)
all: cosim

include mk/cosim.mk

# Divider stand-in for fast development runs of the loop (SULVO_LOOP_STANDIN=1); vlnggen names it ".so".
STANDIN_DIR := build/cosim/standin
cosim: build/cosim/mmd_standin.so
build/cosim/mmd_standin.so: benches/standins/mmd_standin.sv
	rm -rf $(STANDIN_DIR) && mkdir -p $(STANDIN_DIR)
	cd $(STANDIN_DIR) && ngspice vlnggen -- --top-module mmd_standin $(abspath $<) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(STANDIN_DIR)/.so || { cat $(STANDIN_DIR)/vlnggen.log; echo "ERROR: vlnggen built no library"; exit 1; }
	mv $(STANDIN_DIR)/.so $@

test: cosim
	$(PYTHON) -m pytest -q tests

# One bench at one corner, in its own run folder: make dco CORNER=ff_hot
$(BENCHES): cosim
	signoff sim signoff/sulvo.toml $@ --corner $(CORNER) --out build/sim/$@-$(CORNER)

signoff: cosim
	signoff run signoff/sulvo.toml

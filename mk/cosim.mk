# d_cosim library of the loop logic: build/cosim/sulvo_cosim.so from rtl/*.sv and cosim/sulvo_cosim.sv.
# Included by the top Makefile; paths are relative to the project root.
COSIM_DIR := build/cosim
COSIM_SRC := $(sort $(wildcard rtl/*.sv)) cosim/sulvo_cosim.sv

.PHONY: cosim cosim-clean
## cosim: the logic's d_cosim library for ngspice (Verilator through vlnggen), build/cosim/sulvo_cosim.so
cosim: $(COSIM_DIR)/sulvo_cosim.so

# vlnggen names its output after the first .v file; with only .sv files it writes ".so" and "_obj_dir".
# It exits 0 on failure, so the recipe checks for the library and for the shim's port order.
$(COSIM_DIR)/sulvo_cosim.so: $(COSIM_SRC) mk/cosim.mk
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sulvo_cosim $(abspath $(COSIM_SRC)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "ERROR: vlnggen built no library"; exit 1; }
	test "$$(grep -o 'VL_DATA([0-9]*,d[a-z]*,[0-9]*,0)' $(COSIM_DIR)/_obj_dir/inputs.h $(COSIM_DIR)/_obj_dir/outputs.h \
	  | sed 's/.*,\(d[a-z]*\),\([0-9]*\),0)/\1[\2]/' | tr '\n' ' ')" = "din[4] dcoarse[8] dout[28] " \
	  || { echo "ERROR: d_cosim port order is not din; dcoarse, dout"; exit 1; }
	mv $(COSIM_DIR)/.so $@

## cosim-clean: remove the d_cosim build
cosim-clean:
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $(COSIM_DIR)/sulvo_cosim.so $(COSIM_DIR)/vlnggen.log

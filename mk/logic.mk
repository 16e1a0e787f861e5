# The logic's long runs: the model sweep that chose the aid and bang-bang settings (result in doc/notes/rtl.md).
# Included by the top Makefile; paths are relative to the project root.
LOGIC_DIR := build/logic

.PHONY: model-sweep
# Exits non-zero while a case of the loop bench's setting (aid jump = tau_dz) fails; the log keeps every line.
## model-sweep: the model's sweep of aid and bang-bang settings (build/logic/gain_sweep.txt)
model-sweep:
	mkdir -p $(LOGIC_DIR)
	set -o pipefail; PYTHONPATH=. $(PYTHON) -m model.gain_sweep 2>&1 | tee $(LOGIC_DIR)/gain_sweep.txt

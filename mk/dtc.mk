# DTC long sweeps: the code-step sweep whole (both passes, aperture probes; the dtc bench runs it) at each corner, one at a time.
# Results go in doc/notes/dtc.md. make dtc-step-full (all corners) or make dtc-step-full-ss_cold
.PHONY: dtc-step-full $(CORNERS:%=dtc-step-full-%)
## dtc-step-full: the DTC's whole code-step sweep at every corner, one at a time
dtc-step-full: $(CORNERS:%=dtc-step-full-%)

## dtc-step-full-{CORNERS}: the whole code-step sweep at {}, into build/sim/dtc_step_full-{}
$(CORNERS:%=dtc-step-full-%): dtc-step-full-%:
	DTC_STEP_SWEEP=full signoff sim signoff/sulvo.toml dtc --corner $* --out build/sim/dtc_step_full-$*

# Loop model: its bench one corner at a time (results go in doc/notes/model.md).
BENCHES += model

.PHONY: model-corners hop-plot
model-corners:
	for c in tt ss_cold ff_hot; do signoff sim signoff/sulvo.toml model --corner $$c --out build/sim/model-$$c || exit 1; done

hop-plot:
	$(PYTHON) doc/plot_hop.py build/sim/model-$(CORNER)/spec/model/$(CORNER)

# What the detectors' offsets and the DTC's LSB and INL cost in the model, on the committed parameter sets
# (under a minute); the result is committed.
.PHONY: model-detector-costs
model-detector-costs:
	PYTHONPATH=. $(PYTHON) -m sulvo.studies.detector_costs doc/notes/detector_costs.txt

# The noiseless loop's own spur floor on a sign-off run's records (RUNS: its spec folder, with spur/<table>/ and
# model/<corner>/), the logic levers that lower it and a timing-noise sensitivity (~10 min); the result is committed.
RUNS ?= build/signoff/sulvo/spec
RUN_LABEL ?= $(RUNS)
.PHONY: model-spur-floor
model-spur-floor:
	PYTHONPATH=. $(PYTHON) -m sulvo.studies.spur_floor $(RUNS) "$(RUN_LABEL)" doc/notes/spur_floor.txt

# The spur bench's channels in the model on a spur run's recorded DTC tables (stage-weight presets and LMS; result
# in doc/notes/rtl.md). make model-spur-tables SPUR_RUN=build/signoff/sulvo/spec/spur
SPUR_RUN ?= build/signoff/sulvo/spec/spur
.PHONY: model-spur-tables
model-spur-tables:
	PYTHONPATH=. $(PYTHON) -m sulvo.studies.spur_tables $(SPUR_RUN)

# The DTC calibration's long run in the shipped state (B3 of the design review; result in doc/notes/model.md): a cold
# start with every LMS on and the noisy hold, 10^6 cycles each, on a model bench run (make model CORNER=c) and, if
# given, a spur bench run's full DTC table. make model-calibration CORNER=tt [CAL_SPUR=build/sim/spur-tt/spec/spur/tt]
CAL_RUN ?= build/sim/model-$(CORNER)/spec/model/$(CORNER)
CAL_SPUR ?=
.PHONY: model-calibration
model-calibration:
	PYTHONPATH=. $(PYTHON) -m sulvo.studies.calibration $(CAL_RUN) $(CAL_SPUR)

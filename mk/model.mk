# Loop model: its benches one corner at a time, and the long sweeps (results go in doc/notes/model.md).
BENCHES += model spur

.PHONY: model-corners spur-mismatch hop-plot
model-corners:
	for c in tt ss_cold ff_hot; do signoff sim signoff/sulvo.toml model --corner $$c --out build/sim/model-$$c || exit 1; done

spur-mismatch:
	signoff sim signoff/sulvo.toml spur --corner $(CORNER) --samples 5 --out build/sim/spur-$(CORNER)-mc

hop-plot:
	$(PYTHON) doc/plot_hop.py build/sim/model-$(CORNER)/spec/model/$(CORNER)

# Loop model: its bench one corner at a time (results go in doc/notes/model.md).
BENCHES += model

.PHONY: model-corners hop-plot
model-corners:
	for c in tt ss_cold ff_hot; do signoff sim signoff/sulvo.toml model --corner $$c --out build/sim/model-$$c || exit 1; done

hop-plot:
	$(PYTHON) doc/plot_hop.py build/sim/model-$(CORNER)/spec/model/$(CORNER)

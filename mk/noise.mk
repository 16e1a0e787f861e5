# Noise estimates by hand: the model bench at one corner (its noise part prints jitter and bandwidth), the gain
# trial on that run's record (model only), and doc/phase_noise.png from the tt run. make noise CORNER=tt
NOISE_RUN = build/sim/model-$(CORNER)/spec/model/$(CORNER)

.PHONY: noise noise-trial noise-plot
noise: layout cosim
	signoff sim signoff/sulvo.toml model --corner $(CORNER) --out build/sim/model-$(CORNER)

noise-trial:
	PYTHONPATH=. $(PYTHON) -m sulvo.noise --trial $(NOISE_RUN)/noise_measured.pkl

noise-plot:
	$(PYTHON) doc/plot_noise.py build/sim/model-tt/spec/model/tt tt

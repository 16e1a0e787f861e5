# Noise estimates by hand: the model bench at one corner (its noise part prints jitter and bandwidth), the gain
# trial on that run's record (model only), and doc/phase_noise.png from the tt run. make noise CORNER=tt
NOISE_RUN = build/sim/model-$(CORNER)/spec/model/$(CORNER)

.PHONY: noise noise-trial noise-plot
## noise CORNER=c: the same run as make model CORNER=c (the model bench, whose noise part gives jitter and bandwidth)
noise: model

## noise-trial CORNER=c: the noisy loop's gain trial on that model run's record (model only, minutes)
noise-trial:
	PYTHONPATH=. $(PYTHON) -m sulvo.noise --trial $(NOISE_RUN)/noise_measured.pkl

## noise-plot: doc/phase_noise.png from the tt model run (build/sim/model-tt)
noise-plot:
	$(PYTHON) doc/plot_noise.py build/sim/model-tt/spec/model/tt tt

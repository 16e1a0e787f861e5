# Noise bench at one corner by hand (DCO impulse sensitivity and stage .noise, detector noise, the noisy loop model):
# make noise CORNER=tt. Until signoff/sulvo.toml names the bench, a configuration in build/ adds it to that one.
NOISE_CONFIG = build/noise.toml

.PHONY: noise noise-plot
noise: layout
	mkdir -p build
	printf '%s\n' 'include = "signoff/sulvo.toml"' '[[bench]]' 'name = "noise"' \
	  'command = "PYTHONPATH=. python3 -m sulvo.benches.noise"' \
	  'cell = ["refbuf", "dco", "mmd", "retime", "dtc", "bbpd", "dzd", "dcc"]' 'minutes = 60' > $(NOISE_CONFIG)
	signoff sim $(NOISE_CONFIG) noise --corner $(CORNER) --out build/sim/noise-$(CORNER)

noise-plot:
	$(PYTHON) doc/plot_noise.py build/sim/noise-tt/spec/noise/tt tt

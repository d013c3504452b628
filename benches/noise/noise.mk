# ----------------------------------------------------------------------------
# noise.mk  Noise bench run and the phase noise plot
# ----------------------------------------------------------------------------
NOISE_RUN ?= build/signoff/halm/spec/noise/tt

.PHONY: noise noise-plot

# random jitter estimate at tt
noise:
	signoff sim $(CONFIG) noise --corner tt

# phase noise by source from the noise run's folder, NOISE_RUN
noise-plot: deps
	$(PYTHON) doc/plots/phase_noise.py $(NOISE_RUN) doc/plots/phase_noise.png

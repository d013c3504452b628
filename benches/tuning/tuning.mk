# ----------------------------------------------------------------------------
# tuning.mk  Tuning bench runs and the tuning curve plot
# ----------------------------------------------------------------------------
TUNING_RUNS ?= build/signoff/halm/spec/tuning

.PHONY: tuning tuning-plot

# one corner of the tuning bench, both wire loads
tuning:
	signoff sim $(CONFIG) tuning --corner $(CORNER)

# curves.txt of tt, ss and ff from TUNING_RUNS
tuning-plot: deps
	$(PYTHON) doc/plots/tuning_curves.py $(TUNING_RUNS) doc/plots/tuning_curves.png

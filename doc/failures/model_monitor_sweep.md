# Drift monitor levels stalled in a transient sweep

The model bench first read the drift monitor's switching levels from a slow transient ramp of vctrl through vqlow and vqhigh. At tt the run stopped at the first switching with "timestep too small" on the comparators' bias node, and only a largest step of 78 ps got through, at 74 CPU-seconds a condition against 8 CPU-minutes for the whole bench.

Fix: benches/loop/blocks.py sweeps vctrl in DC from below vqlow to above vqhigh and back in 0.2 mV steps. Each point starts from the one before, so the comparators keep their state and the two sweeps show the hysteresis. Every flag must switch once in each sweep and rise on the outer side of its release. The sweeps take about 1 CPU-second a condition and read levels within 0.5 mV of the slow transient.

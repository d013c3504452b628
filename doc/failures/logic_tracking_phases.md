# Tracking case counted its later phases from the flag change

The first steps_keep_output case of the logic bench forced drift_high for 6 steps, drift_low for 12 and drift_high for 6, and sized every phase as 10 cycles to the first step plus 40 for each later one. Only the first phase starts with the tracker looking. A later phase finds the 32-cycle hold of the last step still running, so its first step comes 40 cycles after that step and not 10 after the flag changed. The case saw 22 steps where it expected 24 and failed at 0.8 GHz, although the steps were exactly 40 cycles apart.

Fix: the first phase runs 10 + 40·(n − 1) + 5 cycles and every later one 40·n, so each phase ends 5 cycles after its last step. The case then sees 24 steps at 0.8, 1.0 and 1.2 GHz with out_en high throughout, in build/model/halm_logic_bench.

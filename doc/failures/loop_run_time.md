# Whole-loop run of 29 CPU-minutes

The first whole-loop run at tt took 1764 s of analysis for 67 comparisons at a 1 ps largest step, against a budget of 15 CPU-minutes a corner.

Fix: a 2 ps largest step, which moves line delays by under 0.1 ps against 1 ps steps in the line characterisation, and 40 comparisons, which the measured per-cycle gain of about 0.18 settles within.

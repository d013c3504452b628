# Whole-loop run of 29 CPU-minutes

The first whole-loop run at tt took 1764 s of analysis for 67 comparisons at a 1 ps largest step, against a plan of 15 CPU-minutes a corner.

Fix: a 2 ps largest step in the closed-loop run, which moves line delays by under 0.1 ps against a 1 ps step at tt, and 56 comparisons after arm. The run now takes 1019 s of analysis at tt, still above the plan's 15 minutes but under the 30 minutes at which the two-run fallback would apply.

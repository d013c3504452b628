# One fine step for every coarse step

The fine step was first one number a condition, the mean over the codes the search keeps. At ff the chains put it at 0.40 to 0.46% a code on coarse 1 and 0.23 to 0.34% on coarse 3, because the faster coarse steps starve the line less and its delay follows their current less closely. At ff, 0.665 V and 105 °C the mean was 0.31% against 0.23% on coarse 3, so a drift run there on coarse 3 had a fine range a third wider than the line's.

Fix: fine_step_pct is given for each coarse step, at the corner and at every extreme. At the corner every coarse step without a kept code is measured on band 8, and the model takes the step of the code's own coarse step.

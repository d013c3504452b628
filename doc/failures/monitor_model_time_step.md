# Behavioural drift monitor stalled on a clipped output

The first behavioural outputs were a clipped linear gain of the decision node (max and min). At the first 10 mV step of the block bench the run stopped with a time step too small at the output source.

Fix: the outputs are a tanh of the decision node, which gives edges of about 4 ns with a smooth slope. A copy of the block bench with the model, at the corner conditions only, then ran at tt, ss and ff, and so did a 200 ns run from uic with a 1 ps step, as the behavioural loop runs.

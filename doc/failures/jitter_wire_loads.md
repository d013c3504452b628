# Deterministic jitter margin shrinks with doubled wire loads

The mismatch bench at ss gives 8.0 ps of deterministic jitter at wire_scale 1 and 9.4 ps at wire_scale 2, so the margin to the 10 ps limit falls from 2.0 to 0.6 ps, a shrink of two thirds. The worst seed is birch at both loads, and its long second interval (tap 2 to tap 3) grows from 115.4 to 118.0 ps. With no mismatch the time-interval error is 1.3 ps at both loads, and only the alternation of the latch's rise and fall grows by about 0.7 ps.

The cause is the edge rate. Doubled wire loads slow the tap buffers' and the combiner's edges, and a threshold offset moves an edge by about the offset divided by the slew, so the same draws give larger time errors. The line's own cells, whose nodes are 100 to 400 fF, are hardly affected.

Not fixed. The row det_jitter_wire2 is met with 0.6 ps to spare. Stronger tap buffers and pulse-generator inputs sized for matching would restore the margin, at some power.

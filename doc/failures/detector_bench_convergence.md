# Detector bench lost its operating point at ff and its time step at tt and ss

The bench needs a DC operating point, because a start from zero would leave the bias generator settling during the measurement. At ff gmin and source stepping fail with the line and detector in place, and the default transient operating point (100 ns steps) also failed at coarse 3 band 15, which left a line delay of 0 ps. With a 2 ps maximum step, window sweeps stopped with a time step too small at 7.4 ns at ss and at 5.8 ns at tt.

Fix: every corner takes its operating point from a 10 ns transient in 2 ps steps with the supplies ramped over 3 ns, the code inputs are driven through 1 kΩ into their 1 fF wire load, and the detector transients run with a 1 ps maximum step.

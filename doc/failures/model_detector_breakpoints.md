# Detector bench stalled on half-picosecond breakpoints

The detector bench's reference and feedback edges had corners at half picoseconds, and ngspice stopped with "timestep too small" at one of them late in the run, whatever the integration method or node.

Fix: every corner of the detector stimulus lies on a whole picosecond (20 ps edges), with a 2 ps largest step, and the run completes at tt, ss and ff. A 10 ps largest step still stops after the reset release. A sweep with odd-picosecond offsets also stalled at 2 ps at tt and finished only at 1 ps, which doubled the detector's CPU time, so the fine sweep keeps its tested offsets and any transient that stalls is run again at half the step.

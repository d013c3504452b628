# Drift monitor bench stalled at its output edges

The block bench sweeps vctrl at 10 mV/us with a 5 ns largest step. At ngspice's default charge tolerance of 10 fC, more than any node of the block holds, the truncation error never shortened the step ahead of an output edge. The step that carried an edge failed to converge, every shorter retry failed too, and the run stopped with a time step too small (a plain two-inverter chain on a 100 ns ramp did the same at a 2 ns step). With chgtol = 1e-20 and trtol = 1 the tt corner ran, but 105 C still stopped at an edge.

With reltol = 1e-4 added, every corner and extreme ran, but the seed alder at ss still stopped at its first slow edge, where the high comparator takes about 100 ns to regenerate and the first inverter then snaps within one step.

Fix: the bench and the seed runs use `.option method=trap reltol=1e-4 chgtol=1e-20 trtol=0.3`. All eleven seed runs and every corner and extreme of the block bench then ran, and at ss the levels, hysteresis and delays agreed within 1 uV and 0.02 ns with runs at reltol = 1e-5 and trtol = 1. On one comparator with chgtol and trtol alone, the output edges came within 20 ps of a run with a 20 ps largest step.

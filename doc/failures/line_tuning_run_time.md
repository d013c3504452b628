# Tuning bench took 480 CPU-seconds

The first tuning bench, with the measured cell behind two driving cells and a 2 ps step limit, took 479 CPU-seconds at tt against a budget of 180. Each of its 320 operating points fell back on gmin stepping, about 400 Newton iterations, and slow bands at ss cost up to four times the steps of fast ones.

Fix: the bench takes one operating point of the cell chain for each coarse step and starts each band, in its own ngspice run, from a .nodeset of it with the bottom plates of that band's switched capacitors set to vss. A .nodeset cannot change within a run, and one left at another band's plates brought gmin stepping back. The chain has one driving cell instead of two, which moved the eight-cell delay by under 0.5%, and the time step limit scales with the previous band's delay. The bench now takes 92 to 132 CPU-seconds a run at tt, ss and ff, and the eight single-cell delays stay within 2.0% of the whole line.

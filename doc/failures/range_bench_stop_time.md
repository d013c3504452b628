# Range bench aborted at its stop time

Every band-15 transient of delay_line_range_tb ran at its 2 ps largest step to a 6.4 ns stop time that lies on the grid of those steps. The summed steps reached the stop time 2.5e-24 s short, ngspice took the sliver as its last step, found it below the smallest step it allows, and aborted with "timestep too small" after the delays had been measured.

Fix: the stop times sit half a step off the grid (2.001 ns and 6.401 ns), so the last step is about 1 ps. The largest step and the waveforms up to the old stop time are unchanged.

Bench: delay_line_range_tb at every corner (make crossings).

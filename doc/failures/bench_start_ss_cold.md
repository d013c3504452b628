# Block and tuning benches found no operating point at ss and -40 C

At ss, 0.665 V and -40 C the DC solver failed from zero volts in bias_generator_start_tb (node xbias.vgate), delay_line_tb (node line_in), output_driver_tb (node tap1) and in the whole-line check of the tuning bench. Newton, gmin stepping, source stepping and ngspice's own transient start all failed, and every node voltage came back as NaN. The same circuits reach their expected state at -20 C, and at -40 C after a transient with the supplies ramped.

Fix: the three decks and every deck of the tuning bench set `optran 1 1 1 10p 10n 3n`. An operating point that the usual steps cannot find is then taken from a 10 ns transient with every source ramped from 0 V over 3 ns. Where the usual steps converge, the run is unchanged, and the tuning bench prints each deck that needed the ramp.

Still open: the RC at the bias generator's kref node (about 0.4 us) has not settled at the end of the ramp. output_driver_tb, which holds no bias generator, is correct from it, but the line delays of delay_line_tb at ss_cold are not monotonic in vctrl and its line gain comes out negative. A 5 us ramp with a 0.5 ns step failed with the time step too small.

Benches: bias_generator_start_tb, delay_line_tb, output_driver_tb and tuning at ss_cold (make crossings).

# Gate bench stalled at ff at every step on the trapezoidal rule

The gate bench runs at a 4 ps largest step and repeats a stalled run at 2 ps. In the CI run of 96020aa at ff the 4 ps run stalled at 3.46 ns, as it had before, and the 2 ps run stalled at 56.53 ns ("Timestep too small ... cause unrecorded"), so rows loss_hold and loss_pulse had no value at ff. The detector's sign sampler and the tap buffers had changed since the last run at ff.

Two copies of the bench were run at ff (signoff sim gate, CI case set, schematic). With rshunt of 10 GOhm on every node the trapezoidal rule stalled at the same two times. With Gear's rule the 4 ps run stalled at 26.79 ns (113 CPU-s) and the 2 ps run went through: hold_periods 0.76 and min_pulse_pct 42.35, 1006 CPU-s in all.

Fix: at ff a run of the default step starts at 2 ps with Gear's rule (CORNER_TRIES in benches/gate/gate.py), and tt and ss keep the trapezoidal rule at 4 ps with the 2 ps retry. The gate bench prints the step and the method of the run it used. The figures at ff are therefore from another integration method than those at tt and ss, and from those of the gate sweep of 2026-12-21 at ff (hold 1.27 periods and 44.08% on the trapezoidal rule at 2 ps); how much of that difference is the method and how much the design's changes since was not separated.

Three more settings were run at ff on the tree of 7613c14. Gear's rule at 3 ps stalled at 24.857 ns, 1.8 ns after the first arm, in 110 CPU-s, and at 2.5 ps at 49.98 ns, in the missing-edge case, in 339 CPU-s (`signoff sim signoff/halm.toml gate --corner ff`, each in a copy of the tree). The first 30 ns of that run's deck, run with ngspice alone on the trapezoidal rule at 4 ps and without the bench's xtrtol of 7 (so at the trtol of 1 that ngspice sets with XSPICE devices), stalled at 10.12 ns. ff stays on Gear's rule at 2 ps.

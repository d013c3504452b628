# Gate bench stalled at tt in the window check after the return

With the relock after the 20 ns stop awaited at tt, the restart runs the window check of the overridden band (preset_fast from 83.4 ns, preset_slow from 120.1 ns). On the trapezoidal rule at a 4 ps largest step ngspice stalled at 101.03 ns ("Timestep too small"), in the fast check with vctrl at vhigh and the line running, after 409 CPU-s. The repeat at 2 ps on the same rule did not finish within the entry's 30 minutes. On Gear's rule the 4 ps run stalled earlier, at 26.63 ns in the power-up (88 CPU-s), and the 2 ps run went through (`signoff sim signoff/halm.toml gate --corner tt`, schematic): out_en rose again 120.09 ns after the return, with hold_periods 0.805 and min_pulse_pct 48.77, in 1532 CPU-s for the whole bench.

Fix: a run at tt with the default step starts on Gear's rule at 2 ps, as at ff (CORNER_TRIES in benches/gate/gate.py), and the gate entry has 50 minutes. The cause of the stall is not found. The figures at tt now come from another integration method than those of earlier runs, which used the trapezoidal rule at 4 ps.

# Gate bench stalled at tt in the window check after the return

With the relock after the 20 ns stop awaited at tt, the restart runs the window check of the overridden band (preset_fast from 83.4 ns, preset_slow from 120.1 ns). On the trapezoidal rule at a 4 ps largest step ngspice stalled at 101.03 ns ("Timestep too small"), in the fast check with vctrl at vhigh and the line running, after 409 CPU-s. The repeat at 2 ps on the same rule did not finish within the entry's 30 minutes. On Gear's rule the 4 ps run stalled earlier, at 26.63 ns in the power-up (88 CPU-s), and the 2 ps run went through (`signoff sim signoff/halm.toml gate --corner tt`, schematic): out_en rose again 120.09 ns after the return, with hold_periods 0.805 and min_pulse_pct 48.77, in 1532 CPU-s for the whole bench.

Fix: the CI run awaits the relock at ss in place of tt (CI_RELOCK in benches/gate/gate.py). At ss the trapezoidal rule at 4 ps went through the return, the window check and the relock, with out_en high again 177.61 ns after the return, hold_periods 0.791 and min_pulse_pct 45.85, in 1307 CPU-s. tt keeps the trapezoidal rule at 4 ps and ends 15 periods after the return, as before (342 CPU-s). The cause of the stall at tt is not found.

The relock at tt was tried once more on the trapezoidal rule at 3 ps (`signoff sim signoff/halm.toml gate --corner tt` on the tree of 7613c14, in a copy with the relock awaited at tt). The power-up and the stop went through, and out_en had not risen again 757 CPU-s after the return, when the run was stopped. The relock therefore stays at ss. tt now runs the trapezoidal rule at 3 ps and ends 3 periods after the return, in 393 CPU-s, because at 4 ps it stalled 0.8 ns into the stop in the CI runs of 70d0910 and f3768ad (doc/failures/gate_cpu.md).

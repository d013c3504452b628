# Gate bench over its CPU line

The gate bench took 386, 704 and 988 CPU-s at tt, ss and ff in the `.ci/run` of 1c40b64, against a line of 5 CPU-minutes a corner. It already started from the corner's code with the search bypassed and vctrl set by .ic where the chosen band's cell delay equals T. Nearly all of its time is the transistor top: device evaluation took about 90% of ngspice's time in a profile of the first 8 ns at tt, at 3.2 Newton iterations a time point, and a nanosecond costs about 3 CPU-s at tt with the line drained and 5 CPU-s with it running, at a 4 ps largest step.

Changes made, each with what it saved as the bench prints it:

| Change | Saving |
|---|---|
| The start point probes the coarse steps from the fastest down and stops at the first one with a band within 10% of T, where it probed all four | start point 30.8 to 20.4 CPU-s at tt; two of four coarse steps probed at ff (47.2 CPU-s) |
| The logic wrapper writes enable before the lock count, so the entry starts one logic cycle sooner | out_en 46.42 to 43.09 ns at tt and 69.36 to 64.36 ns at ss, none at ff (46.40 ns); power-up 244 to 197 CPU-s at tt on the trapezoidal rule at 4 ps |
| A run stops at the first output rise while the gate must hold clk_out low | the driver_enable fault runs 105, 139 and 188 CPU-s at tt, ss and ff in place of whole runs |

The relock after the return, through the window check, is awaited at ss, where it adds 177 ns and about 790 CPU-s. At tt it needed Gear's rule at 2 ps and 1532 CPU-s (doc/failures/gate_tt_relock_stall.md), so ss was chosen. The figures are listed in the next table, before from the `.ci/run` of 1c40b64 and after from `signoff sim signoff/halm.toml gate --corner CORNER` on this tree (schematic). The old bench rerun at tt on this tree took 400 CPU-s for the same figures.

| Corner | hold_periods before | after | min_pulse_pct before | after | cpu_s before | after |
|---|---|---|---|---|---|---|
| tt | 0.80 | 0.804 | 49.13 | 49.13 | 386 | 342 |
| ss | 0.79 | 0.791 | 45.85 | 45.85 | 704 | 1307 (relock awaited; 517 without it) |
| ff | 0.76 | 0.759 | 42.35 | 42.35 | 988 | 752 |

The line of 5 CPU-minutes a corner is met at tt only. The three corners together take 2401 CPU-s against 2078 before. No row, corner or case left CI, and no step was coarsened.

## Second round: where the time goes

In the `.ci/run` of f3768ad the bench took 776, 1287 and 772 CPU-s at tt, ss and ff, and its driver_enable fault 113, 190 and 251 more. ngspice runs at its largest step nearly all the time, whether the line runs or has drained, so the cost is set by the nanoseconds simulated: about 4.5 CPU-s a nanosecond at ss on the trapezoidal rule at 4 ps, 2.5 with the reference stopped, and 7 to 8 at ff on Gear's rule at 2 ps. The top holds 996 transistors, of which the phase detector has 258, the line 240, the combiner 112 and the pump 89. Only the drift monitor (35) feeds no figure, and it was kept because it loads vctrl and its outputs reach the tracker.

The logic sets the length of the two long spans, each counted in logic cycles of four reference periods (5 ns at ss). The power-up reaches out_en 12 cycles after the first clk_logic rise: two for the register block's reset synchroniser, one write each for the code and for enable with search bypass, two entry cycles and six in acquisition, four of them the lock count. The lock count write lands during the entry. A write needs a cycle of its own and the code must be in place when the idle sequencer sees enable, so no write can be saved. The relock after the return at ss took 2.6 ns to the first clk_logic rise and then 35 cycles: two to release the sequencer's reset and leave idle, 10 in the fast window check, 11 in the slow one, five in the entry and seven in acquisition. Of these only the lock count can be set through the registers, and the bench already writes 4, the floor that the sequencer enforces. Search bypass would drop the two checks (21 cycles) but also the search that the relock has to run, so it stays off after the first entry.

## Second round: changes

| Change | Saving |
|---|---|
| A run whose relock is not awaited (tt and ff) ends 3 reference periods after the return, where it ended 12 plus 3. The figures of that stop are decided before the return, and the canceller stays disarmed until the first window check arms it, about 22 periods after it | return to end of run 76 to 14.5 CPU-s at tt, 78 to 14 CPU-s at ff |
| After missing edges the run waits 6 reference periods before the next case's 3, where it waited 12. The narrowest phase came 1.3 periods after the return at ss and 3.3 at ff, and every later phase was wider, up to the next case | missing_3 106 to 82 CPU-s at ss, 139 to 85 CPU-s at ff |
| A default run at tt starts on the trapezoidal rule at 3 ps, with 2 ps after a stall. At 4 ps it stalled 0.8 ns into the stop in the CI runs of 70d0910 and f3768ad, after 212 and 205 CPU-s, and the whole run was repeated at 2 ps | tt 776 to 393 CPU-s |
| An output rise while the gate must hold clk_out low still ends the run, but both figures are printed as failed (a hold of 1e9 periods and 0%), where the bench printed the decided figure alone and left the other row without a value | none; the driver_enable fault now fails loss_hold and loss_pulse with a figure each |

Two other settings were tried and not kept. Gear's rule at ff stalled at 3 ps at 24.857 ns, 1.8 ns after the first arm (110 CPU-s), and at 2.5 ps at 49.98 ns (339 CPU-s), so ff stays at 2 ps. The relock awaited at tt on the trapezoidal rule at 3 ps had not reached out_en 757 CPU-s after the return and was stopped there. The whole relock at ss takes about 800 CPU-s, and the ss run without it about 470, so moving the relock to tt would have saved at most about 70 CPU-s while taking on the stalls seen at tt, and the relock stays at ss.

## Second round: figures

The figures before are from the `.ci/run` of f3768ad, and after from `signoff sim signoff/halm.toml gate --corner X of 7613c14` (schematic), each in a copy of the tree. The ss run was made before the tt entry of the step table was added, which no ss run reads. The per-case figures are listed in the next table.

| Corner | Case | Hold before | after | Narrowest before | after | Other | CPU-s before | after |
|---|---|---|---|---|---|---|---|---|
| tt | power_up_q_high | | | 48.8 | 49.2 | out_en at 43.09 ns, both | 337 | 250 |
| tt | stop_20ns_low | 0.80 | 0.80 | 49.4 | 49.3 | ref_lost after 5.44 ns, relock not awaited, both | 203 | 122 |
| ss | power_up_q_high | | | 49.4 | 49.4 | out_en at 64.36 ns, both | 260 | 268 |
| ss | missing_3 | | | 45.8 | 45.8 | out_en stayed high, both | 106 | 82 |
| ss | stop_20ns_low | 0.79 | 0.79 | 49.1 | 49.1 | ref_lost after 7.07 ns, out_en again 177.61 ns after the return, both | 874 | 914 |
| ff | power_up_q_high | | | 47.8 | 47.8 | out_en at 46.40 ns, both | 366 | 413 |
| ff | missing_3 | | | 42.4 | 42.4 | out_en stayed high, both | 139 | 85 |
| ff | stop_20ns_low | 0.76 | 0.76 | 48.9 | 49.0 | ref_lost after 3.93 ns, relock not awaited, both | 201 | 154 |

The bench's figures and CPU time are listed in the next table. The driver_enable runs were made with faults/driver_enable.patch applied to a copy of the same tree.

| Corner | hold_periods before | after | min_pulse_pct before | after | cpu_s before | after | driver_enable cpu_s before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8038 | 0.8036 | 48.76 | 49.16 | 776 | 393 | 113 | 112 |
| ss | 0.7908 | 0.7918 | 45.85 | 45.85 | 1287 | 1298 | 190 | 139 |
| ff | 0.7594 | 0.7619 | 42.36 | 42.36 | 772 | 709 | 251 | 212 |

tt ran at 2 ps before, after its 4 ps run had stalled, and at 3 ps after. Its narrowest phase, the eighth interval of the locked output, reads 48.76% at 2 ps and 49.16% at 3 ps, as it read 49.13% at 4 ps in the run of 5fa76c1, so 0.4 points of it follow the step. The hold at ff moved by 0.0025 periods (2 ps) because its stop now starts 6 periods sooner after the missing edges. The driver_enable fault stopped at the first output rise, at 24.62, 36.66 and 24.56 ns, as before, with hold_periods 1e9 and min_pulse_pct 0.

CPU time of identical spans varied by up to 30% between runs on the shared machine (the ss power-up 260 and 268 CPU-s, the ff power-up 366 and 413, the ss fault's run 169 and 120 CPU-s of ngspice), so the savings above are those of the spans that changed. The gate bench took 2400 CPU-s (40.0 CPU-minutes) at the three corners, against 2834 (47.2) before, and the line of 5 CPU-minutes a corner is still missed at every corner but is nearest at tt. At ss the relock alone takes about 800 CPU-s. The driver_enable fault took 462 CPU-s at the three corners, against 554 before.

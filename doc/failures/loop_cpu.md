# Loop bench over its CPU line

The loop bench took 1354, 1603 and 1760 CPU-s at tt, ss and ff at wire_scale 1, and 608, 593 and 694 CPU-s at wire_scale 2, in the `.ci/run` of f3768ad, against lines of 780 and 360 CPU-s a run (Halm architecture, section 6). At tt the closed-loop run took 875 CPU-s and the block measurements and running lines about 474 CPU-s: line cells 148, the running line at vmid 49, the two running lines on the lock side 75, the started line after the run 43, the detector 61, the charge sweep 38, the bias lag 19 and the pump 19. Before pump_en the wrapper wrote its registers one logic cycle apart from 9.74 ns and pump_en rose at 29.74 ns. At ff the bias lag and the charge sweep each failed their operating point and then stalled at their first step before they ran (78 and 111 CPU-s). At wire_scale 2 vctrl was set by an initial condition alone and drifted by 10.6, 5.7 and 12.1 mV before pump_en, so the runs started 14.0, 2.2 and 36.8 ps off, and at ss the run was refused as not settled.

## 1. Changes

The changes are listed in the next table with what each removes.

| Change | What it removes |
|---|---|
| The wrapper writes the code, then enable together with search bypass and the band override, then the lock count, which lands during the entry before the count is read. The sequencer's own entry is unchanged | 6.67 ns of every closed-loop run: pump_en at 23.09 ns in place of 29.76 ns. vctrl reaches vmid within 0.05 mV by 15 ns at every corner, with the preset from 9.74 ns as before |
| Line curves at 0.344, 0.43, 0.50, 0.57 and 0.645 of the supply in place of 0.25, 0.36, 0.43, 0.50, 0.57, 0.64 and 0.75. The chosen code's curve keeps its points at vqlow, vmid and vqhigh, and its outer point moves from 0.64 to 0.645 | 8 of 28 transients of 16 chains |
| The chosen code's line at vmid is run once, before the loop run and started as that run starts it, and serves both the code choice and the model. The start is predicted from the logic's timing and checked against the run afterwards (the note on the model's first edges). The two lines on the lock side start in the same way | one running line a run, the line from the DC point at vmid (28 to 49 CPU-s); the started lines on the lock side cost about 13 CPU-s more each than lines from their DC point at tt |
| At ff the bias lag and the charge sweep start from a power-up at once, at 5 ps and 1 ps, the decks that ran there before after a failed operating point and a stalled step | the failed and stalled attempts; the bias lag (vbn 504 ps, vbp 461 ps) and the charge per comparison read as before to the last digit |
| At wire_scale 2 a bench switch (1 Ω on, 10^15 Ω off) holds vctrl at its start until pump_en | the drift before pump_en; the runs start 3.6, 7.1 and 16.4 ps off at tt, ss and ff. The rest at ff is the block curve's shape between vmid and the start, since the curve is scaled to the running line at vmid alone |

Two grids were tried first and dropped. At 0.34 and 0.66 of the supply the pump sweep's steps of vdd/35 end short of the top grid point, and at 0.3425 the sweep's start, written with six decimals, lies above the grid point at ss and ff; both stop the bench, and a unit test now runs the sweep's arithmetic at the three corner supplies. At 0.345 and 0.655 the outer point lay 10 mV above vhigh, and the model's gain on the first period step at tt came out 0.1089 against 0.1081 at 0.645 with the same lock-side lines, so the outer point was brought back to 0.645.

The lock-side lines were first run from their DC point, as before, while the line at vmid was started as the loop run starts. The old bench had scaled the whole curve, the lock-side points included, by the started line's ratio to the line from the DC point (1.0016 at tt). Without that factor the model's curve between vmid and vqhigh was 2% steeper, and at tt its gain on the first period step rose from 0.1043 to 0.1081 and gain_error_pct from 35.46 to 40.47%; the same points scaled by 1.0016 by hand gave 0.1048 again. With the lock-side lines started as the loop run starts, the model's gain is 0.1050 at tt.

The running lines on the lock side stay at 14 edges. At ss a line started from its DC point still moves by 0.2 to 0.4 ps an edge after eight edges, more than its settled test allows.

## 2. Figures

"Before" is the `.ci/run` of f3768ad, "after" `signoff sim signoff/halm.toml loop --corner X --at wire_scale=1` of 5ae6621 with HALM_PARALLEL=1, the three corners side by side on the shared 8-core machine with other benches running. The next table gives the wire_scale 1 runs; every figure that a row takes is in it, and the rows keep their verdicts (gain_error_pct fails at tt before and after).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| cpu_s | 1353.86 | 1124.19 | 1603.48 | 1383.48 | 1759.78 | 1451.12 |
| loop_cpu_s | 875.16 | 810.35 | 1110.06 | 1050.14 | 1009.57 | 942.89 |
| locked | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| first_error_ps | 31.26 | 31.29 | 46.97 | 46.96 | 9.91 | 9.97 |
| static_phase_ps | 1.46 | 1.46 | 2.69 | 2.69 | 0.94 | 0.94 |
| settled_acquisition_ps | 0.15 | 0.15 | 0.60 | 0.60 | -0.46 | -0.49 |
| settled_step1_ps | 1.46 | 1.46 | 2.69 | 2.69 | 0.30 | 0.30 |
| settled_step2_ps | 0.82 | 0.82 | 0.09 | 0.09 | 0.49 | 0.49 |
| worst_error_ps | 1.18 | 1.15 | 2.00 | 2.00 | 0.98 | 0.94 |
| power_mw | 4.18 | 4.18 | 3.01 | 3.01 | 4.83 | 4.83 |
| duty_pct | 50.67 | 50.67 | 49.60 | 49.60 | 51.12 | 51.12 |
| step_error_pct | 9.71 | 9.81 | 4.91 | 5.76 | 16.04 | 16.73 |
| gain_error_pct | 35.46 | 36.54 | 19.15 | 17.13 | 9.93 | 9.66 |
| coarse | 3.00 | 3.00 | 3.00 | 3.00 | 2.00 | 2.00 |
| band | 9.00 | 9.00 | 3.00 | 3.00 | 13.00 | 13.00 |

The doubled-load runs are in the next table. tt and ss ran with `signoff sim signoff/halm.toml loop --corner X` on the working tree just before dcf9e7a, and ff with `--at wire_scale=2` on 84574cf; the later commits touch the wire_scale 1 path alone, so these are the doubled-load runs of 5ae6621. The settled error at ss is now given (0.35 ps, 0.011 ps of its decay left after 37 comparisons), so the row static_phase_wire2 has a figure at every corner.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| cpu_s | 608.10 | 533.33 | 592.61 | 511.06 | 694.16 | 679.28 |
| loop_cpu_s | 417.24 | 377.75 | 421.14 | 356.70 | 537.51 | 475.41 |
| first_error_ps | -14.04 | -3.57 | 2.15 | 7.06 | -36.84 | -16.42 |
| settled_run_ps | -1.37 | -1.40 | 2.07 | -0.35 | -0.47 | -0.43 |
| static_phase_ps | 1.37 | 1.40 | not given | 0.35 | 0.53 | 0.53 |
| coarse | 3.00 | 3.00 | 3.00 | 3.00 | 2.00 | 2.00 |
| band | 9.00 | 9.00 | 3.00 | 3.00 | 13.00 | 13.00 |

## 3. CPU against the lines

The block decks cost less CPU here than in the `.ci/run`, whose benches ran two decks at a time beside many others: the detector deck, which did not change, took 61.1, 63.6 and 49.8 CPU-s at tt, ss and ff there and 42.5, 43.6 and 46.6 CPU-s here. The closed-loop deck cost about the same a simulated nanosecond in both (6.73 against 6.57 CPU-s a nanosecond at tt, 6.56 against 6.46 at ss and 9.39 against 9.35 at ff, before and after). The savings in decks and in simulated time given in section 1 are therefore the firmer figures. The next table gives the parts of cpu_s at wire_scale 1.

| Part (CPU-s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| line cells | 147.8 | 91.0 | 184.5 | 109.2 | 283.2 | 141.4 |
| running lines | 166.9 | 120.0 | 152.5 | 118.6 | 162.1 | 170.6 |
| other block measurements | 163.2 | 102.2 | 155.4 | 104.3 | 303.2 | 195.4 |
| closed-loop run | 875.2 | 810.4 | 1110.1 | 1050.1 | 1009.6 | 942.9 |
| simulated closed-loop run (ns) | 130.0 | 123.4 | 169.2 | 162.5 | 107.5 | 100.9 |
| cpu_s | 1353.9 | 1124.2 | 1603.5 | 1383.5 | 1759.8 | 1451.1 |

At ff the bias lag took 47.8 CPU-s against 78.4 and the charge sweep 75.0 against 110.6. The running lines cost more at ff than before, because the started lines on the lock side run at the loop run's 2 ps on Gear's rule (117 CPU-s for the two, against 59 for lines from their DC point); at ss the second period step needs 82 periods after the return, as before.

No run meets its line. At wire_scale 1 the closed-loop run alone takes 810 to 1050 CPU-s against 780 for the whole bench: 23 ns from reset to pump_en, the acquisition to out_en (30 to 37 ns), ten periods to the step, 30 long periods and 28 to 82 periods until the second step has settled by the fitted test, at 6.5 CPU-s a nanosecond at tt and ss and about 9 at ff on Gear's rule at 2 ps. At wire_scale 2 the run is 23 ns to pump_en and 40 periods after it, 356 to 475 CPU-s against a line of 360 for the whole bench. The line cells (91 to 141 CPU-s) and the started lines at ff, where they run at the loop run's 2 ps, are the largest block measurements left.

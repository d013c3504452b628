# Model bench over its CPU line

The model bench measures every block at the corner and the searched codes at the four supply and temperature extremes, then runs the loop model. In the `.ci/run` of f3768ad it took 10.75, 11.18 and 18.68 CPU-minutes at tt, ss and ff against its line of 7 (Halm architecture, section 6). At ff most of that was lost to runs that ngspice abandoned and ran again:

- 11 of the 36 line-cell transients stalled at the 5 ps largest step (coarse 2 from 0.57 of the supply up, coarse 3 from 0.36 up) and ran again at 2.5 ps. A stalled run cost about 12 CPU-s before it gave up, more than three times a whole run at 2.5 ps.
- The charge sweep found no operating point on any of coarse 1, 2 and 3 (about 12 CPU-s each), powered up at 2 ps, stalled about 11 ns into each run (31 CPU-s on coarse 3) and ran a third time at 1 ps.
- The bias lag found no operating point (13 CPU-s), powered up at 10 ps, stalled and ran again at 5 ps.

The operating points fail because the detector, held in reset by the canceller or tied to 0 V, has none at -40 °C (doc/failures/detector_operating_point_ff.md). Spice3 gmin stepping and ngspice's transient operating point (optran at 1 ps over 10 ns) were tried on the charge deck: the first failed, and the second found one, but with a 2 ps sweep after it the run took 64.7 CPU-s. At ff the sweep must run at 1 ps (at 2 ps its rows differ by up to 0.06 fC), so that start would save nothing over the power-up.

## 1. Changes

| Change | Where | Figures |
|---|---|---|
| Each chain transient of the line cells, the extremes' code cells and the fine step halts once every measured cell's tap has switched, and the delays are measured in the control block on the points up to there | blocks.chains_deck, shared with the loop and gate benches | the same: the time points up to the halt are those of the whole run (params.txt at tt identical to the CI run's) |
| The whole-line check halts once tap 8 has switched | blocks.line_check, model bench only | the same |
| At ff the model bench's line cells run at 2.5 ps from the start | blocks.CELL_STEPS, blocks.write_params; the loop bench keeps 5 ps | moved at ff (section 3) |
| A charge sweep from a power-up runs at 1 ps from the start; at ff, and at any corner once one coarse step has found no operating point, every coarse step powers up without seeking one | pump_charge.measure and charge_deck, shared with the loop bench | the same at every corner, as the CI run's ff rows came from 1 ps power-ups |
| A bias lag run from a power-up runs at 5 ps from the start, and at ff powers up without seeking an operating point | blocks.bias_lag, shared with the loop bench | the same |

At 5 ps the ff cell delays differ from those at 2.5 ps by up to 2.5% (coarse 3, 0.25 of the supply, band 0: 46.94 against 45.79 ps), in either direction from band to band. The CI run's ff curves mixed the two steps along the control voltage, coarse 3 between 0.25 and 0.36 of the supply and coarse 2 between vmid and 0.57, so the slope of those segments, which sets the loop gain, carried that error. At 2.5 ps every point of every curve is taken at one step.

## 2. CPU

CPU time is the operating system's (cpu_s). The CI run's times were taken with every bench of the run on 8 cores, and the parts whose code did not change ran 10 to 50% faster here (the detector took 99.4 against 153.5 CPU-s at tt), so the tree before this change (bbc73e2) was also run at tt and ff on the same machine as the "after" runs, with HALM_PARALLEL=1 and other work on the other cores. Its parameter file at ff is identical to the CI run's.

The table below gives each part on the same machine, before and after.

| Part | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| line cells | 142.1 | 126.4 | 245.5 | 135.9 |
| line check | 11.2 | 7.6 | 9.3 | 10.4 |
| bias lag | 9.9 | 8.5 | 53.7 | 52.6 |
| detector (not changed) | 98.3 | 99.4 | 96.7 | 92.2 |
| charge sweep | 29.5 | 30.8 | 321.2 | 236.4 |
| fine step | 9.4 | 11.3 | 4.6 | 3.4 |
| other parts at the corner | 24.5 | 22.7 | 64.2 | 28.2 |
| four extremes | 120.4 | 110.7 | 165.5 | 137.0 |
| cpu_s | 445.9 | 418.0 | 961.4 | 697.0 |

"Other parts at the corner" are the bias table, pump curves, loop capacitance, activity detector, canceller, fine ramp and drift monitor, and at ff before also the failed operating-point runs of the charge sweep and the bias lag, which their own lines left out (about 50 CPU-s). Single chain decks run both ways took 5.95 against 4.34, 6.36 against 3.97 and 6.21 against 6.19 CPU-s at tt (0.50, 1.0 and 0 of the supply), with the same delays to every printed digit; the slowest point gains nothing, as its tail is short. At ff a stalled 5 ps cell run took 11.7 CPU-s and the same run at 2.5 ps 3.5.

Against the CI run of f3768ad the bench took 645.3, 670.7 and 1120.8 CPU-s before and 418.0, 382.5 and 697.0 after at tt, ss and ff (6.97, 6.38 and 11.62 CPU-minutes). Most of the change at tt and ss is the load of the CI machine, not this change: on one machine tt fell by 6% and ff by 28%. The ff run stays over its line of 7 minutes: its charge sweep (three 1 ps power-ups of 16 ns), detector and bias lag power-up take 380 CPU-s between them.

## 3. Figures

"Before" is the `.ci/run` of f3768ad, "after" `signoff sim signoff/halm.toml model --corner X` with HALM_PARALLEL=1, of 3d372cb at ff and at tt and ss of the same tree less the power-up rule of section 1, which acts at ff alone. At tt and ss the parameter file is identical to the CI run's, byte for byte, so every figure is too. At ff the corner's cell delays moved by up to 2.5% (median 0.48% over each code's largest change), and with them the pulse limits (up to 1.2 ps) and window edges (0.17 ps), which follow the cell delay, and the line check's 8-cell sums (0.2 ps or less). The extremes' code cells keep 5 ps, but their run lengths are set from the corner's curves, and 46 of their points moved: 45 by 0.16% or less, and coarse 2 band 11 at 0.665 V, -40 °C and 0.64 of the supply by 1.35% (736.9 to 746.9 ps), the scatter of a 5 ps step at that corner. The charge rows, pump curves, levels and every value are unchanged.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| false_locks | 0 | 0 | 0 | 0 | 0 | 0 |
| grid_points | 64 | 64 | 64 | 64 | 64 | 64 |
| lock_time_us | 0.5294 | 0.5294 | 0.5294 | 0.5294 | 0.6244 | 0.6244 |
| bandwidth_mhz | 22.353 | 22.353 | 13.539 | 13.539 | 31.648 | 32.767 |
| loop_gain_min | 0.0315 | 0.0315 | 0.0397 | 0.0397 | 0.0357 | 0.0235 |
| loop_gain_max | 0.1172 | 0.1172 | 0.0744 | 0.0744 | 0.1657 | 0.1716 |
| loss_hold_periods | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| loss_min_pulse_pct | 45.81 | 45.81 | 47.87 | 47.87 | 45.55 | 45.50 |
| drift_restarts | 0 | 0 | 0 | 0 | 0 | 0 |
| drift_margin_pct | 19.08 | 19.08 | 19.17 | 19.17 | 15.99 | 15.99 |
| drift_fine_steps_max | 29 | 29 | 31 | 31 | 8 | 8 |
| restart_out_en_falls | 0 | 0 | 0 | 0 | 0 | 0 |
| restart_relock_us | 0.5150 | 0.5150 | 0.5200 | 0.5200 | 0.6300 | 0.6300 |
| restart_cal_fail | 0 | 0 | 0 | 0 | 0 | 0 |

At ff the loop bandwidth rose by 3.5% against its limit of 40 MHz, and the narrowest loss pulse fell by 0.05 points against its 40%. loop_gain_min, which no row takes, is the smallest gain over the lock points, and those lie at a band's edge just above vlow: at 0.8 GHz coarse 1 band 9 now locks at 0.2685 V with a gain of 0.026, and at 1.2 GHz coarse 0 band 1 at 0.2689 V reads 0.0235 against 0.0366. Coarse 0 and 1 ran at 5 ps throughout before, and the slope between two grid points some 50 mV apart carries the point-to-point scatter of the 5 ps delays (up to 2.5%) several times over.

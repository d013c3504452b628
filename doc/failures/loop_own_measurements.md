# Loop bench took its block measurements from the model bench and read its static error before it settled

## 1. Shared parameter file

The loop and model benches of a corner shared one parameter file. The first bench to come measured every block with the model bench's needs and left the file in build/block_params under a digest, and the other waited on a file lock and took it. The loop bench's model prediction then rested on measurements it did not make, and a failure of one bench could stop the other (design review, R30).

Fix: the shared file, its digest and its lock are removed. The model bench measures every block itself (blocks.write_params with the four supply and temperature extremes). The loop bench at wire_scale 1 measures, at the corner's own condition, what its step and the model's step mode need, in this order:

1. ladder levels and the line curves of every code at 0.25, 0.36, 0.43, 0.50, 0.57, 0.64 and 0.75 of the supply (blocks.line_file), from which the code is chosen as before;
2. the running line of the chosen code at vmid and at the two grid points past vmid on the lock side;
3. pump currents, loop capacitance, bias lag, activity time-out, canceller, the detector on the chosen code, fine step, fine ramp and drift monitor (blocks.loop_params).

The model reads every code's line curve, the pump curves of every coarse step and the capacitance of every band, so those are measured in full; they are DC and AC sweeps, or chains already run for the choice. The detector runs once, on the chosen code, against twice on the codes the search picks at 0.8 and 1.2 GHz. The whole-line check and the four extremes, which feed no part of the step, are left out. A test runs the writer on stand-in measurements in an empty folder and shows that it opens no file under build/ outside that folder. No script reads build/block_params now, the logic-params target of the Makefile included (it takes the parameter file from the model bench's own run folder).

## 2. Static phase error read before it settled

At ss the loop settles with a per-comparison decay of 0.035 to 0.047, and the run read its static phase error after 54 comparisons while the error was still falling by about 0.1 ps a comparison. The old settled test, the worst step of the last ten comparisons under 0.5 ps, accepted any remainder under 0.5/a, about 14 ps (design review, R36).

Fix: each part of the run (the acquisition and the two period steps) is fitted with e_k = offset + first·(1 − a)^k over all its comparisons (measure.settled_error), and a part has settled when first·(1 − a)^(n − 1), what remains of the decay at its last comparison, is under 0.2 ps. static_phase_ps is the largest magnitude of the three fitted offsets and of the run's last reading, and is given only once the second step has settled. The lock verdict uses the same test on the second step in place of the worst step. The doubled-load runs fit their one part in the same way.

The run now ends once the second step has settled. Before the transistor run the bench runs the model's own period steps on the chosen code, fits their decay and ends the run after the comparisons that a 12 ps step needs to fall under 0.2 ps at that gain divided by 1.15, at least 28 (the gain fit takes 25) and at most 120 periods after the period is restored. The model's decay lay within 11% of the transistors' at ss in the runs of 1c40b64.

In the runs below the acquisition had not settled at ss and ff (0.75 and 0.36 ps left) nor had the first step at tt and ss (0.97 and 4.09 ps left), so their offsets come from the fit alone. The second step settled at every corner. At ff the static phase error is the last reading (0.94 ps), at tt and ss the first step's fitted offset. The fits over the whole part differ from the 25-comparison fits of the gain figure (at ss +2.68 against +4.56 ps for the first step), which shows how far an offset extrapolated from an unsettled part can be trusted.

## 3. Figures

The figures are from `signoff sim signoff/halm.toml loop` and `model` on the tree of c7803e3 (tt loop at wire_scale 1 on 6a24dec, which differs only in a run setting), schematic, on 2026-12-22, with other benches running on the same machine. "Before" is the `.ci/run` of 1c40b64 unless marked as a rerun of 0aea704.

| Figure | tt | ss | ff |
|---|---|---|---|
| Coarse step, band | 3, 9 | 3, 3 | 2, 13 |
| locked | 1 | 1 | 1 |
| Settled error of the acquisition, step 1 and step 2 (ps) | +0.15, +1.45, +0.88 | +0.60, +2.68, +0.11 | -0.47, +0.29, +0.55 |
| static_phase_ps (1c40b64, last reading) | 1.45 (1.18) | 2.68 (1.21) | 0.94 (0.97) |
| Periods after the period is restored | 47 | 97 | 30 |
| step_error_pct | 13.99 | 13.33 | 13.97 |
| gain_error_pct | 20.95 | 11.75 | 19.79 |
| power_mw, duty_pct | 4.18, 50.67 | 3.01, 49.60 | 4.83, 51.12 |
| Closed-loop run (CPU-s) | 889 (846) | 1161 (845) | 943 (1148) |
| Whole bench (CPU-s) | 1222 (1003) | 1491 (992) | 1452 (1311) |

The 1c40b64 loop bench took its block measurements from the model bench; its figures in brackets therefore leave out some 200 CPU-s that the loop bench now spends on its own.

The doubled-load run at tt (40 periods after pump_en, c7803e3) started 14.0 ps off and took 480 CPU-s, 345 of them in the closed-loop run (633 and 442 in the `.ci/run` of 1c40b64). Fitted from its first comparison it left 0.245 ps of its decay and was refused. Its first comparisons swing with the line's start after arm and the bias lag, which are no part of the loop's decay, so the fit now starts at the largest error. On that run's errors the bench's reading then gives a settled error of -1.37 ps with 0.13 ps left, and static_phase_ps 1.37 (1.36 in 1c40b64); this is the run's own error sequence read again, not a new run. At ss a run of 60 periods after pump_en (884801f, 629 CPU-s) swings from +2.2 to -2.5 ps in its first 12 comparisons and then decays with a = 0.026, leaving 0.90 ps after 57 comparisons: it is refused as not settled, and it would need about 100 more comparisons. A second tt run of 60 periods was stopped by a signal (exit -15) before it ended and gave no figure. The doubled-load runs are back at 40 periods. Both error sequences are test cases.

The model bench's figures are unchanged at tt against a rerun of 0aea704 (false_locks 0, grid_points 64, lock_time_us 0.529, bandwidth_mhz 22.35, loss_hold_periods 1, loss_min_pulse_pct 45.85, drift_restarts 0, drift_margin_pct 19.07). At ss and ff it gave false_locks 0, grid_points 64, lock_time_us 0.529 and 0.619, bandwidth_mhz 13.54 and 31.65, loss_min_pulse_pct 47.83 and 45.60, drift_restarts 0 and drift_margin_pct 19.36 and 17.81. It took 402, 388 and 585 CPU-s at tt, ss and ff, against 410 at tt in the rerun and 646, 624 and 788 in the `.ci/run` of 1c40b64, where it also measured for the loop bench.

## 4. CPU

The CPU lines of the architecture, 13 CPU-minutes for the loop at wire_scale 1, 6 at wire_scale 2 and 7 for the model bench, are not met. The closed-loop run alone takes 15 to 20 CPU-minutes at wire_scale 1, and of that the interval from reset to out_en takes 380 and 491 CPU-s at tt and ss, about 36 periods of it before pump_en rises. The changes and what each saved or cost:

| Change | CPU |
|---|---|
| The loop bench measures its own blocks (line curves on 7 points in place of 9, no line check, no extremes, the detector on one code) | +202, +200 and +359 CPU-s at tt, ss and ff (the bias lag needs a power-up run at ff), against 267 and 143 CPU-s for the model bench's measurements at the corner and at the extremes (tt, rerun of 0aea704) |
| The run ends once the second step has settled by the new test | +17, +67 and 0 reference periods at tt, ss and ff (about +100, +400 and 0 CPU-s) |
| The model bench measures only for itself | none; it measured for both benches before |

# CPU of the mismatch and offset benches, second round

In the `.ci/run` of f3768ad the mismatch bench took 14.07 and 14.21 CPU-minutes at ss with wire_scale 1 and 2, and the offset bench 5.08 and 6.71 at ss and ff, against lines of 6 and 4 in Halm architecture, section 6. Three causes were found and removed, and every figure that a row takes is given below before and after. The runs after were made with `signoff sim` on the shared 8-core machine at a load average of 6 to 8, about that of a CI run, and the CPU time of one deck moved by 10 to 20% with the load on that machine, so each saving is also given as simulated time.

## 1. Idle band plates in the mismatch bench

The line of the mismatch bench settles slowly because of the band capacitors that its band leaves switched off. At band 3 (ss) four bottom plates in each cell (bot12, bot13, bot22 and bot23) float behind an off switch, and a weak keeper holds them at vdd at rest. Every edge couples the top plate's swing onto them, and the running line pumps the plates on the mid node to about 0.17 V above their top plate with a time constant of about four periods. Bottom plate bot13 of cell 8 reads 0.663, 0.780, 0.830, 0.847 and 0.848 V before the 1st, 6th, 11th, 21st and 30th edge, and the line's delay falls by 2.5 ps over those edges. vbn and vbp settle within three periods and lie within 0.1 mV of their rest values, so they need no preset.

The nominal run now starts from the operating point and settles over 12 edges, two more than before, and it records each idle plate 40 ps before its cell's mid node falls on the last edge. Single edges of the nominal case then find the `.ic` level at which each plate reaches that level as the first edge reaches its cell. A plate set above vdd decays through its keeper and switch before the edge arrives, so the level is found by secant, to within 5 mV (1.0 mV in five single edges at ss). Every later line run starts from those levels and settles over 6 edges, 10 edges in all instead of 14: the nominal case with the detector and pump, each seed, and the worst seed with the detector and pump. The seeds' single edges still start from rest, as does the nominal curve that they are read against. The nominal run's first guess now takes the two single edges nearest T from the offset bench's circuit, which the bench runs already for the settled errors, in place of two of its own at vmid and vmid + 15 mV.

The table below gives dj of three cases against the number of settling edges. The decks are those of the CI run of f3768ad at ss, run again by hand for 30 edges from the operating point and for 16 edges from plates preset in the same way. The seeds carry that run's nominal slot pattern, and the nominal case is read at T + e0 without it.

| Case | 10 edges from rest (before) | 15 from rest | 25 from rest | 5 from the preset | 6 from the preset |
|---|---|---|---|---|---|
| nominal | 0.830 ps | 0.673 ps | 0.622 ps | 0.644 ps | 0.624 ps |
| cedar (worst seed) | 3.236 ps | 3.080 ps | 3.050 ps | 3.056 ps | 3.055 ps |
| larch | 2.721 ps | 2.559 ps | 2.506 ps | 2.548 ps | 2.521 ps |

The figure before therefore carried 0.15 to 0.2 ps of the line's own drift inside the measured periods, and six edges from the preset reach the settled value within 0.02 ps. The worst seed's dj moves down by that drift, and its eight intervals by 0.02 ps at most.

## 2. Window sweep of the offset bench

Each window edge is now swept first in 4 ps steps over 1.0 to 2.6% of T, and then in 1 ps steps from the last coarse reading inside to the first one outside. Each sweep steps outward from a reading at zero, as before, because the samplers carry history. The two sweeps hold 10 and 12 comparisons at 1.2 GHz and 14 and 12 at 0.8 GHz, against 28 and 42 in one sweep, with a second start-up of 2 ns each, which is 36.8 ns of simulation a corner against 46.0 ns. The resolution stays 1 ps, and the window figures came out the same at ss and ff.

## 3. Operating point of the offset circuit

The node voltages that seed every run of the offset circuit, in the offset bench and in the mismatch bench's settled errors, come from a supply ramp. It now runs at a 4 ps step instead of 2 ps, and took 10.7 and 9.8 CPU-s at ss and ff against 26.1 and 19.2, run alone one after another. Its nodes differ from those of the 2 ps ramp by up to 6 mV inside the detector's samplers and by 20 nV on vbn and vbp, and a sweep run seeded by either gave the same charges to 1e-7 fC at ss and at ff. Ramps at 5 and 10 ps stalled at ff, so a ramp that fails is run again at 2 ps.

## 4. Tried and dropped

- The offset sweep without its lead comparison. The first comparison's cycle starts 0.7 T before its tap-0 edge at 0.4 ns, before the run begins, so its charge cannot be read.
- Two measured periods instead of four in the mismatch bench. From the preset the figures agree within 0.01 ps, but the row's figure is defined over four periods, so four stay.

## 5. Result

The table below gives cpu_s and its parts before, from the logs of the `.ci/run` of f3768ad, and after, from `signoff sim mismatch --corner ss` of baeb5f7 (with `--at wire_scale=1` and `--at wire_scale=2`) and `signoff sim offset --corner ss` and `--corner ff` of a6f3b14, whose offset bench is that of baeb5f7.

| Bench, corner | cpu_s before | cpu_s after | Parts before, CPU-s | Parts after, CPU-s |
|---|---|---|---|---|
| mismatch, ss | 844.5 | 646.2 | settled errors 193.0, nominal line 126.1, seeds 524.2 | settled errors 154.6, nominal line 103.3 (18.6 of it the plate preset), seeds 387.0 |
| mismatch, ss, wire_scale 2 | 852.3 | 677.9 | settled errors 176.4, nominal line 117.9, seeds 556.9 | settled errors 167.1, nominal line 107.5 (17.2 of it the plate preset), seeds 401.9 |
| offset, ss | 304.7 | 290.8 | control voltages 18.0, windows 30.5 and 46.1, nominal case 12.9, seeds 174.5, the rest 22.7 | control voltages 16.6, windows 27.9 and 31.6, nominal case 11.7, seeds 191.9, the rest 11.1 |
| offset, ff | 402.8 | 365.7 | control voltages 24.3, windows 27.6 and 40.7, nominal case 16.8, seeds 270.1, the rest 23.3 | control voltages 18.6, windows 23.6 and 27.5, nominal case 16.8, seeds 268.2, the rest 11.0 |

The rest is mostly the operating point. To take the load out of the comparison, the tree before was run again just after, on the same machine: `signoff sim mismatch --corner ss --at wire_scale=1` of bbc73e2, which holds the benches of f3768ad, took 799.7 CPU-s against 646.2 after, with the figures of the CI run to the last digit, and `signoff sim offset --corner ss` of bbc73e2 took 321.1 CPU-s against 290.8 after. The saving is thus about 150 CPU-s a mismatch run and 30 CPU-s an offset run. The offset bench's seeds ran the same decks before and after, and at ss they took 10% longer after, which is the load. A line run of the mismatch bench is now 9.5 ns of simulation instead of 12.8 ns. The nominal line runs 16 edges from the operating point and five single edges for the preset, but two single edges fewer of its own, 27.3 ns in place of 20.1 ns without its run with the detector and pump.

The figures that the rows take are in the next table, before and after.

| Bench, corner | Figure (row) | Before | After |
|---|---|---|---|
| mismatch, ss | dj_pp_ps (det_jitter), worst seed cedar | 3.230 | 3.091 |
| mismatch, ss | pattern_pp_ps, worst larch | 4.096 | 3.918 |
| mismatch, ss | e0_worst_ps, spruce | 2.523 | 2.523 |
| mismatch, ss | dj_nominal_ps | 0.892 | 0.669 |
| mismatch, ss | seeds (mismatch_seeds) | 10 | 10 |
| mismatch, ss, wire_scale 2 | dj_pp_ps (det_jitter_wire2), worst seed cedar | 3.828 | 3.695 |
| mismatch, ss, wire_scale 2 | pattern_pp_ps, worst larch | 5.565 | 5.383 |
| mismatch, ss, wire_scale 2 | e0_worst_ps, spruce | 3.145 | 3.145 |
| mismatch, ss, wire_scale 2 | dj_nominal_ps | 1.004 | 0.808 |
| mismatch, ss, wire_scale 2 | seeds | 10 | 10 |
| offset, ss | spe_worst_ps (static_phase_mismatch), spruce | 2.523 | 2.523 |
| offset, ss | window_seeds (lock_detect_seeds), window_inside_all | 10, 1 | 10, 1 |
| offset, ss | window_late_ps, window_early_ps | 14.50, 14.50 | 14.50, 14.50 |
| offset, ss | window_slow_late_ps, window_slow_early_ps | 21.50, 21.50 | 21.50, 21.50 |
| offset, ss | window_share_pct, floor and cap margins | 1.740, 7.12, 2.16 | 1.740, 7.12, 2.16 |
| offset, ss | window_slow_share_pct, floor and cap margins | 1.720, 14.12, 3.50 | 1.720, 14.12, 3.50 |
| offset, ff | spe_worst_ps, hazel | 2.094 | 2.094 |
| offset, ff | window_seeds, window_inside_all | 10, 1 | 10, 1 |
| offset, ff | window_late_ps, window_early_ps | 15.50, 15.50 | 15.50, 15.50 |
| offset, ff | window_slow_late_ps, window_slow_early_ps | 23.50, 23.50 | 23.50, 23.50 |
| offset, ff | window_share_pct, floor and cap margins | 1.860, 9.30, 1.17 | 1.860, 9.30, 1.17 |
| offset, ff | window_slow_share_pct, floor and cap margins | 1.880, 17.30, 1.50 | 1.880, 17.30, 1.50 |

Every figure of the offset bench is unchanged to its last printed digit at both corners, including e0, the charge slope and the window reads of every seed. In the mismatch bench every seed's e0 and number of line runs is unchanged.

The mismatch bench's seeds are given in the next table at both wire loads: each seed's e0, its line runs, and its dj at T + e0, before and after. The seed marked * ran with the detector and pump.

| Seed | e0, ss | Runs | dj, ss, before and after | e0, wire_scale 2 | Runs | dj, wire_scale 2, before and after |
|---|---|---|---|---|---|---|
| alder | +1.46 ps | 1 | 2.69, 2.51 ps | +1.43 ps | 1 | 3.00, 2.85 ps |
| birch | +0.43 ps | 1 | 3.18, 3.07 ps | +0.16 ps | 1 | 3.71, 3.60 ps |
| cedar | -2.47 ps | 1 | 3.23*, 3.09* ps | -3.12 ps | 1 | 3.83*, 3.69* ps |
| hazel | +1.95 ps | 1 | 3.14, 2.97 ps | +2.06 ps | 1 | 3.76, 3.63 ps |
| larch | -1.91 ps | 1 | 2.72, 2.51 ps | -2.74 ps | 1 | 3.59, 3.38 ps |
| maple | -1.05 ps | 1 | 1.36, 1.21 ps | -1.42 ps | 1 | 1.52, 1.39 ps |
| rowan | +0.33 ps | 1 | 0.91, 0.73 ps | +0.03 ps | 1 | 1.48, 1.39 ps |
| spruce | -2.52 ps | 3 | 1.26, 1.06 ps | -3.14 ps | 4 | 1.46, 1.33 ps |
| willow | -0.55 ps | 1 | 2.17, 2.06 ps | -0.88 ps | 1 | 2.14, 2.03 ps |
| yew | -0.56 ps | 1 | 2.15, 1.95 ps | -0.80 ps | 1 | 2.65, 2.46 ps |

Every seed's dj falls by 0.09 to 0.21 ps, the drift of the runs before, and the worst seed stays cedar at both loads. Its dj with the detector and pump in the run agrees with the nominal slot pattern within 0.02 ps after, as within 0.01 ps before.

Neither bench meets its line. The mismatch bench spends about a quarter of its time on the settled errors (eleven cases of the offset circuit, two runs each), and each seed still needs two single edges and one 10-edge line run at the 4 ps step; seed spruce, whose target lies above vhigh where the line flattens, takes three line runs. The offset bench spends most of its time on the ten seeds' sweep and check runs, and at ff on four check runs that stall and run again at a 1 ps step, and on second check runs where the charge curve bends.

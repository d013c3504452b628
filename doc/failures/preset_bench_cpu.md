# CPU of the benches that start from a preset code

The mismatch, offset, noise, supply and tuning benches took 14.2 and 14.0, 4.7 and 5.2, 1.8, 3.4 and 2.1 to 2.5 CPU-minutes a run in the `.ci/run` of 1c40b64, against lines of 6, 4, 1.5, 2 and 1.5 in the architecture's CPU table. Each bench was run once at its CI corners before and after the changes below, with `signoff sim` on the schematic. The runs before were made on the shared 8-core machine at a load average of 3 to 6, and the runs after at about 10, and the CPU time of the same decks rose by 10 to 20% between them. Each saving below is therefore also given as the simulated time or the number of decks that it removes.

## 1. Where the CPU goes

The table below gives the CPU time of the runs before the changes, by part, as each bench prints it.

| Bench, corner | cpu_s | Largest parts |
|---|---|---|
| mismatch, ss | 895.6 | settled errors 148 s (eleven offset cases and a 21 s operating point), nominal line 112 s, seeds 634 s (one 14-edge line run of about 37 s and two single edges of about 5 s each, three line runs for spruce, 55 s for the worst seed with the detector and pump) |
| offset, ss | 270.1 | operating point 21 s, nominal window 37 s, eleven cases of 12.5 s, ten window reads of 7.3 s |
| offset, ff | 345.6 | as at ss, with four reruns at a 1 ps step after a stalled time step |
| supply, tt | 255.8 | two single edges 24 s, four 22-edge line runs of 35 to 50 s |
| noise, tt | 112.3 | kick run 77 s, running line 16 s, pump curves of four coarse steps 6.5 s |
| tuning, tt | 114.0 | cell curves 66 s (64 decks of five transients), fine-code currents 19 s, whole-line check 12 s |

## 2. Changes and what each saved

| Change | Saving |
|---|---|
| Supply runs read the ripple after 4 line edges instead of 10. At tt the line holds its delay within 0.02 ps from the fourth edge, and the three figures read on the runs before, with the measured period starting at edges 4 to 11, agree within 0.004 ps | 6 of 22 edges in each of four runs; supply 255.8 to 162.3 CPU-s |
| The reference of the mismatch and supply decks falls at 150 ps instead of 500 ps, after arm has risen | 0.35 ns of each line run (2.7%) and of each single edge (16%) |
| The offset bench reads each seed's window in its accepted check run, 2.5 ps either side of the check, which lies within 0.5 ps of e0, in place of a separate run 2 ps either side of e0 | 0.67 ns of simulation a seed; about 3 s a seed at ss |
| The nominal window is swept from 1.0 to 2.6% of T in 1 ps steps instead of 8 to 24 ps | 8 of 36 detector comparisons at 1.2 GHz; 37.2 to 28.7 CPU-s at ss |
| The noise bench measures the bias levels and the pump curves of its own coarse step only | pump 6.5 to 1.9 CPU-s |
| The tuning bench stops each faster control level at its own share of the vss arrival in the band before, with 5% margin, and the whole-line check at 1.15 times the eight-cell delay plus 100 ps instead of 1.6 times plus 200 ps | one cell deck 0.88 to 0.80 CPU-s and one whole-line check 3.74 to 3.21 CPU-s, timed side by side; the figures are unchanged to the last digit |
| A seed whose first mismatch run misses its target gets one more single edge at the missed voltage, and the second run goes along the secant of its two single edges | spruce's second run landed 2.8 ps from its target against 4.8 ps before, but still took a third run, so nothing was saved at ss |

The offset bench now also finds its own settled control voltage and measures the window at the 0.8 GHz code (doc/failures/window_share.md). That adds about 17 CPU-s of single edges and 43 to 53 CPU-s of detector sweep a corner, and the mismatch bench repeats the single-edge search for the offset circuit it shares, about 10 CPU-s.

## 3. Changes tried and dropped

- The offset bench's operating point from a 4 ns supply ramp instead of 10 ns. ngspice's optran with no Newton iterations returns the transient's last state, which at 4 ns is not a DC solution: every case's operating point then fell back to source stepping, which doubled its cost, and the nominal window, read on the bias of that state, moved from 14.5 to 17.5 ps.
- A larger time step limit in the tuning bench's cell runs. At 1/55 and 1/73 of the arrival instead of 1/110 the eight-cell delay moved by 0.2 to 0.6%, more than the band window's margin at ff allows.
- The 64 fine-code operating points as one DC sweep of a coded source, or with 400 Newton iterations. Every point still needed gmin stepping, and both took longer.
- Fewer settling edges in the mismatch bench from the operating point. At ss the line's delay still falls by 0.04 to 0.1 ps an edge after ten edges, and dj of the seeds falls by 0.1 to 0.17 ps between 8 and 10 settling edges, also with each period scaled by its own delay. The drift comes from the idle band plates, which the bench now presets, so that its line runs settle over six edges (doc/failures/mismatch_offset_cpu.md).

## 4. Result

The table below gives cpu_s of the runs after the changes next to those before. The runs after were made on the more heavily loaded machine.

| Bench, corner | Before | After | Line of the architecture |
|---|---|---|---|
| mismatch, ss | 895.6 | 796.5 | 360 |
| mismatch, ss, wire_scale 2 | 840 (CI run of 1c40b64) | 804.7 | 360 |
| offset, ss | 270.1 | 289.4 | 240 |
| offset, ff | 345.6 | 393.5 | 240 |
| supply, tt | 255.8 | 162.3 | 120 |
| noise, tt | 112.3 | 96.6 | 90 |
| tuning, tt, wire_scale 1 and 2 | 114.0, 112.6 | 113.3, 114.7 | 90 |
| tuning, ss, wire_scale 1 and 2 | 116.4, 112.9 | 98.7, 98.1 | 90 |
| tuning, ff, wire_scale 1 and 2 | 87.2, 87.3 | 80.5, 80.0 | 90 |

Only the tuning bench at ff is under its line. The mismatch bench's seeds need one 14-edge line run each at 200 steps a period, with the line still settling over ten of those edges, and the offset bench now carries the window at 0.8 GHz.

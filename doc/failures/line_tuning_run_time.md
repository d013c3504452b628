# Tuning bench took 480 CPU-seconds

The first tuning bench, with the measured cell behind two driving cells and a 2 ps step limit, took 479 CPU-seconds at tt against a budget of 180. Each of its 320 operating points fell back on gmin stepping, about 400 Newton iterations, and slow bands at ss cost up to four times the steps of fast ones.

Fix: the bench takes one operating point of the cell chain for each coarse step and starts each band, in its own ngspice run, from a .nodeset of it with the bottom plates of that band's switched capacitors set to vss. A .nodeset cannot change within a run, and one left at another band's plates brought gmin stepping back. The chain has one driving cell instead of two, which moved the eight-cell delay by under 0.5%, and the time step limit scales with the previous band's delay. The bench now takes 92 to 132 CPU-seconds a run at tt, ss and ff, and the eight single-cell delays stay within 2.0% of the whole line.

## Against the 1.5-minute line

In the `.ci/run` of f3768ad the tuning bench took 164.1, 169.8 and 137.3 CPU-s at tt, ss and ff, and 171.4, 161.6 and 140.1 with doubled wire loads, against the 90 CPU-s line of Halm architecture, section 6. At tt the cell curves took 87.4 s (64 decks of five transients), the whole-line check 18.6 s, the supply and temperature extremes 9.7 s, the supply sensitivity 5.8 s, the fine-code delays 10.9 s and the fine-code operating points 27.4 s.

### Changes

The changes and what each saved are listed below.

| Change | Saving |
|---|---|
| Every transient ends at the first accepted time point past the rise of its measured tap (ngspice's `stop when`, one breakpoint a run, on every copy of a shared transient). The points up to there are those of a run to the full stop time, so every delay reads the same to the last digit, and the stop times stay as upper limits | at tt the cell decks of coarse steps 0 and 3 from 14990 to 12747 time points, the first band of a coarse step (whose slowest level ran to 1.2 ns) from 915 to 525, and the whole-line check from 910 to 830 |
| Each fine code's operating point starts from a .nodeset with that code's switch nodes at their rails or at kref, four codes a run as copies, with reltol 1e-5. From the middle code's .nodeset 248 of 256 points at tt fell back on gmin stepping, about 300 Newton iterations each | at tt 20280 to 119 Newton iterations for the 64 codes of coarse step 0, each iteration now solving four codes; fine-code operating points 27.4 to 3.1 CPU-s at tt, 11.2 to 2.3 at ss and 9.1 to 3.0 at ff (CI run against the runs after) |
| The drift, supply and fine-code parts run at wire_scale 1 alone, where their rows are set | 45 to 54 CPU-s of each doubled-load run |

From the right switch nodes Newton converges in about six iterations, but at the default reltol it stops with some currents 6e-4 off, 1.2% of a fine step, and at 1e-4 up to 1.4e-5 off. At 1e-5 the steps of every code lie within 0.0007 points of those from gmin stepping at tt and within 0.0005 at ss. At 1e-6 Newton did not converge at ff, and the ramped start then gave the last state of its transient, more than 10% off, as a DC solution: a fine-code run that needs the ramped start now stops the bench.

Two more cuts were tried and dropped. All 64 fine codes of a coarse step as copies in one operating point converged in six iterations, but ngspice makes a pass over every node for each .nodeset line, and the load time of that one point reached 5 s; four codes a run cost least. A .nodeset for the whole-line check, spread from the cell chain's, saved about 6 CPU-s a run of its gmin stepping, but Newton from it at the default reltol left the slow bias nodes a little off, and the whole line at coarse 3 band 15 read 0.04 ps longer at tt and 0.46 ps at ff.

### Figures

Every range figure and every figure of the curves, the whole-line check, the drift and the supply sensitivity is unchanged to the last digit printed at every corner and wire load. The fine step moved as the table below shows, from the runs `signoff sim tuning --corner X of 9cdedf8`, with PARALLEL set to 1, against the `.ci/run` of f3768ad.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fine_step_min_pct | 0.3298 | 0.3299 | 0.292 | 0.292 | 0.3043 | 0.3038 |
| fine_step_max_pct | 0.4094 | 0.4094 | 0.3776 | 0.3776 | 0.5135 | 0.487 |

At ff the step from code 0 to code 1 read 0.359, 0.359, 0.510 and 0.514% on the four coarse steps before, against 0.343, 0.342, 0.484 and 0.487% now, in line with the steps of the codes beside it. Code 0 was the first operating point of each run. On coarse step 3 its current from gmin stepping lay 3e-4 from the one that the new deck gives at reltol 1e-5, and from the one it gives at 1e-3, 1e-4 and 1e-5 when each point is solved again from the one before in a two-point DC sweep, which all agree to six digits. fine_step_max_pct at ff is therefore 0.487%, still above its 0.4% limit.

The doubled-load runs no longer print drift_pct, supply_pct_per_mv and the fine steps. In the `.ci/run` of f3768ad they read 4.392, 4.383 and 5.78%, 0.05055, 0.1081 and 0.05833%/mV, and 0.3328 to 0.4168, 0.2662 to 0.3667 and 0.3018 to 0.4947% at tt, ss and ff, the largest at ff again at code 0.

### CPU time

The table below gives cpu_s of the `.ci/run` of f3768ad and of the runs after the change on this machine, which other benches shared at a load of 6 to 8 on 8 cores with one ngspice process of this bench at a time. The same decks took up to 30% more CPU time from one run to the next under that load. Run one after the other at tt, the bench of bbc73e2 took 105.1 and 118.1 CPU-s (cell curves 55.9 and 70.6 s, fine-code operating points 21.6 and 18.7 s) and that of 9cdedf8 85.1 and 61.1 CPU-s (cell curves 56.9 and 49.7 s, fine-code operating points 2.4 s).

| Run | Before | After | Cell curves after |
|---|---|---|---|
| tt | 164.1 | 78.5 | 51.0 |
| ss | 169.8 | 89.0 | 64.1 |
| ff | 137.3 | 65.5 | 41.6 |
| tt, wire_scale 2 | 171.4 | 75.8 | 63.7 |
| ss, wire_scale 2 | 161.6 | 93.6 | 84.1 |
| ff, wire_scale 2 | 140.1 | 51.4 | 42.3 |

The cell curves are now most of every run: 320 transients of one edge through a driving, a measured and a load cell on the bias generator (138 transistors) at 1/110 of the arrival plus 2 ps, which moved no row figure by more than 0.3% against 1/150, where 1/55 and 1/73 moved the delay by 0.2 to 0.6%. At ss the operating point at vdd falls back on gmin stepping in 48 of the 64 decks, about one transient's worth each; a .nodeset taken at vhigh or at vdd did not help. Of the runs above, ss with doubled wire loads stayed above 90 CPU-s, and tt and ss lie within the spread between runs of the line.

# Noise bench over its 1.5-minute line

The noise bench took 112.4 CPU-s at tt in the `.ci/run` of f3768ad against the 90 CPU-s line of Halm architecture, section 6. Its kick run took 79.1 s of that, the running line that finds the lock voltage and the bias sensitivities 17.3 s, the detector's pulse width 6.4 s and the five .noise decks 3.2 s. The kick run carried 51 kicks in 19 reference periods of the line, combiner and driver at a 2 ps largest step, one kick more than the 20 to 50 of the method.

## 1. Change

The latch and driver kicks are six a class instead of seven. Each class kicks its own output edge every other period from the first line kick, so the seventh kick fell in period 17, one period after the last mid kick, and set the run's length. The kick dropped from each class is the one furthest back over the hold, where the four classes read 0.3 to 2.7% of their peak in the CI run. The kick run now carries 47 kicks in 18 periods. The line kicks, the checks of linearity and the floors are read as before.

## 2. Figures

The table below compares the CI run, `signoff sim noise --corner tt` of bbc73e2 on this machine, and the same command after the change (of 9cdedf8). The machine was shared with other benches at a load of 6 to 8 on 8 cores. Run once more just after the changed bench, the unchanged one took 96.9 CPU-s, 66.3 of them in its kick run, so the saving of about 3 CPU-s is smaller than the spread between runs.

| Figure | CI of f3768ad | bbc73e2, local | After |
|---|---|---|---|
| rj_rms_ps | 0.5184 | 0.5184 | 0.5185 |
| rj_line_thermal_ps | 0.1087 | 0.1087 | 0.1090 |
| rj_line_flicker_ps | 0.004062 | 0.004062 | 0.004070 |
| rj_pump_ps | 0.0686 | 0.0686 | 0.0686 |
| rj_bias_ps | 0.501 | 0.501 | 0.501 |
| rj_combiner_ps | 0.02681 | 0.02681 | 0.02733 |
| rj_driver_ps | 0.02333 | 0.02333 | 0.02351 |
| loop_gain_a | 0.09804 | 0.09804 | 0.09804 |
| pump_width_ps | 21.16 | 21.16 | 21.16 |
| Kick run (CPU-s) | 79.1 | 62.5 | 63.7 |
| cpu_s | 112.4 | 99.7 | 98.5 |

The ISF rms of the mid and out kicks moved by 0.8 and 0.4%, and that of the four latch and driver classes by -1.4, +3.4, +7.8 and -3.0%. The latch and driver kicks now fall in other periods beside other line kicks, and on the steep side of the driver's falling edge a kick at -7.1 ps read 4.0 ps/fC before and one at -6.9 ps 10.7 ps/fC after, so these classes carry an uncertainty of that order. The combiner and driver add 0.0013 ps to rj_rms_ps. The floors read 0.0266 ps on the line (0.0341 before) and 0.0349 ps on the combiner and driver, and the repeated kick 0.979 and 0.970 of linear (0.984 and 0.977).

## 3. Tried and dropped

- The kicks one period earlier, after four settling periods instead of five. The late out kick then fell on cell 6, one period after an out kick on cell 5, which drives it, and the out window read 25% of its peak at its late end, so the bench stopped.
- The running line's first segment five edges long instead of eight. The line still moves by 0.05 ps between its fifth and eighth edge, the bias sensitivity to vbp moved by 1.4% and rj_bias_ps from 0.501 to 0.5038, for about 3 CPU-s.

## 4. Not met

The bench stays above its line. The kick run needs each line quantity read against clean periods on both sides, twelve mid kicks (ten phases and two checks of linearity) in consecutive periods after five settling ones, and the line, combiner and driver at 200 steps a period. Fewer phases per window would save periods but move every ISF moment.

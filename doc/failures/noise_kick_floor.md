# Noise bench failed its own kick checks after the tap buffer was widened

In the CI run of 96020aa the noise bench stopped with "mid kick at -88 ps: a kick scaled by -1 moved the edge 0.889 times as far as expected, beyond 10%". The checks had passed in earlier CI runs, before the tap buffer of each cell was widened from 3/2 to 24/16 fins and the detector, canceller and pump were resized.

Four runs of the bench at tt (signoff sim noise, schematic) took it apart.

| Run | Line kick | Result |
|---|---|---|
| 1 | 0.5 fC | the kick scaled by 2 read 0.875 of linear |
| 2 | 1 fC, checks widened to print | scaled by 2 and by -1 read 0.925 and 0.889 of linear; the line floor read 0.19 ps against a largest shift of 0.685 ps; the last mid kick still read 10.4% of the peak |
| 3 | 1 fC, cell 8 alone as the floor | scaled by -1 read 0.889 of linear |
| 4 | 2 fC, cell 8 alone as the floor | the checks of linearity and floor passed, but the last mid kick read 11% of the peak |

The error of the repeated kick does not shrink with the charge, so each reading carries some 0.05 ps that does not scale with the kick, from the kicks of the periods around it; at 1 fC that is 11% of the shift. The floor of 0.19 ps came from cell 4 in the period of an out kick on cell 5, which cell 4 drives, so cell 4 is not a quantity that no kick reaches. The mid kicks ended 20 ps before the predicted tap edge, and the mid node's edge lies some 65 ps after that prediction, so the late end of its window was not covered.

Fix: line kicks of 2 fC, the mid kicks extended by one phase to 2.5 ps after the predicted tap edge (ten phases), and cell 8 alone as the line's floor. The bench then gave the repeated kick 0.984 and 0.977 of linear, a floor of 0.034 ps against 1.25 ps, and rj_rms_ps 0.518 at tt (signoff sim noise at tt, schematic, estimate).

# Model took its first edges from a line started at its DC point

The loop bench scales the chosen code's delay curve, and takes the excess of its first edges after arm, from the whole line run at vmid from its DC point (see the note on the running line delay). The transistor loop run does not start there. Every node starts at 0 V, the sequencer holds its reset code (coarse 3, band 8) until the override is applied at 23.06 ns, and arm follows at 29.7 ns. The bias generator's fine-code node kref carries 3.5 pF with a time constant of 210 to 350 ns, so at arm it is still 0.86, -1.22 and 0.73 mV off its DC point at tt, ss and ff (bias generator alone, started from 0 V). The band capacitors switched at the code change are also still settling. At ff the first compared edge of the loop run took 841.4 ps from tap 0 to tap 8, against 839.2 ps for the line started from its DC point, so the model's first error came out 2.0 ps below the transistors' and step_error_pct read 22.4%.

The first edge of the chosen code, run alone in each start, is given in the table below (running line at vmid, 2 ps largest step).

| Start of the line | tt, coarse 3 band 9 | ss, coarse 3 band 3 | ff, coarse 2 band 13 |
|---|---|---|---|
| DC point | 863.0 ps | 883.8 ps | 839.2 ps |
| 0 V, the chosen code throughout | 864.3 ps | 882.3 ps | |
| 0 V, the reset code until 23.06 ns | | 883.3 ps | 840.6 ps |
| Loop run, first compared edge | 864.7 ps | 883.8 ps | 841.4 ps |

Fix: after the transistor loop run, the bench runs the chosen code's line once more as that run started it. Every node starts at 0 V, the reset code and the time at which the chosen code was applied come from the logic's own log, the first line_in edge comes one line_in-to-tap-0 delay before the run's first tap-0 edge, and the largest step is the run's own. The code's curve scale and start excess in the parameter file are replaced by what this line shows, and the model then runs. The started line's first edge now lies 0.23, 0.35 and 0.86 ps short of the loop run's at tt, ss and ff. The model's first error moved from 1.65 to 0.24 ps below the transistors' at tt and from 2.0 to 0.7 ps at ff, and at ss from 0.1 ps above to 0.35 ps below. step_error_pct of the acquisition went from 6.1 to 2.8% at tt and from 22.4 to 10.2% at ff (loop bench, schematic). The started line costs one running-line run with 30 ns of idle line before it, 39 and 38 CPU-s at tt and ss and 56 CPU-s at ff. The rest of the first edge at ff is not explained. The loads that halm_top puts on tap 0 and tap 8 are not in the running line, which carries 1 fF on every tap.

The started line now runs once, before the loop run, and also serves the choice of the code, in place of the line started from its DC point. Its start is predicted from the logic's timing: the code is applied at the clk_logic rise of reference edge 19, 80 ps after the edge, and the first line_in edge comes from reference edge 28, 110 ps after it. After the run the bench compares the reset code, the time of the code and the first line_in edge from that run's own log and taps, and the largest step, with the prediction, and runs the line again from the run's own start where a time differs by more than 0.1 ns or anything else differs. The two running lines on the lock side start in the same way, so that every point of the chosen code's curve comes from the line in the state of the loop run. The figures and the CPU this saved are in the note on the CPU of the loop bench.

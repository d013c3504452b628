# Block curves read the running line slow

The loop bench chose its code from the model's delay curves, which are eight times the delay of one cell between a driving and a load cell, each edge sent alone on a quiet bias. In the loop the whole line ran 11 to 13 ps faster than those curves at the preset, so the first error of the chosen code came out 6 to 12 ps at ss and ff instead of the +30 ps sought.

Three causes were found by running the whole line with its own bias generator at one edge a period (blocks.running_line) at ss, coarse 3 band 1:

| Cause | Effect on the delay at vmid |
|---|---|
| The cell transients used a 10 ps print step, which also set ngspice's largest step | 840.1 ps at 10 ps, 837.7 ps at 5 ps, 837.3 ps at 2 ps |
| A running line loads its bias generator, whose vbn falls 1.7 mV and vbp rises 1.7 mV within three periods, and the idle band capacitors' bottom plates settle over about ten periods | the first edge 842.3 ps, the tenth 837.9 ps, settled 837.3 ps |
| One cell between a driving and a load cell is not the same as a cell in the line | settled line 2.4% faster than the curves at ss, 1.3% at tt and 0.9% at ff |

Fix: the loop bench runs the whole line at vmid on the code the curves pick, at the loop's 2 ps largest step, scales that coarse step's curves by what it measures and picks again (up to three runs). The chosen code's curve is scaled to the running line, and the excess of each of the first edges after arm is written to the parameter file, on the line delay in percent and on the arrival at tap 0 in picoseconds (records line_start_pct and tap0_start_ps). The model applies both to the edges after every arm. The model bench's own curves are still the cell curves with no start, which moves the lock points it finds by a few millivolts and is listed in signoff/pending (model_curves).

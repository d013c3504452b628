# Eighth output interval shorter in the top than in the mismatch bench

In the transistor loop runs at tt and ff the eighth output interval (tap 8 fall to the next tap 1 rise) was 100.33 and 99.46 ps, about 3 ps shorter than the other low times. The mismatch bench gave 102.99 and 101.67 ps for the same codes with tap 8 set to T. The bench drove line_in from a 50 Ω source and left out every block of the top that hangs on tap 0, tap 8 or the bias lines.

The blocks were added to the nominal bench one at a time at a fixed vctrl, each run set to T by scaling the taps. The table below gives the eighth interval after each step.

| Step | tt, coarse 3 band 9 | ff, coarse 2 band 13 |
|---|---|---|
| Bench as it was | 102.99 ps | 101.67 ps |
| Canceller's gates on tap 0 and tap 8 | 102.20 ps | 100.24 ps |
| Canceller driving line_in from ref | 101.85 ps | 100.09 ps |
| Detector on ref_pd and fb_pd | 101.43 ps | no operating point |
| Pump on the bias generator's vcp_n and vcp_p | 100.69 ps | no operating point |

The canceller's gates load tap 0 and tap 8 alike, so the loop still sets the chain between them to T, but tap 8's own edge is late by the extra load and the seventh interval grows by about as much as the eighth shrinks. The detector's starved limit stages and the pump's sources kick vbn and vbp at each comparison, which speeds the cell that is switching just after tap 0. The rest of the difference in the top is the loop's own settled error (+0.99 ps at tt and +0.54 ps at ff), which shortens the eighth interval by 7/8 of itself. Together the steps give 99.8 ps at tt and 99.6 ps at ff against the top's 100.3 and 99.5 ps.

Fix: the mismatch and supply benches now carry the canceller with ref through 50 Ω, arm high and ref_lost low, and every wire load of halm_top. The detector and pump double the cost of a run, so the mismatch bench runs them on the nominal line and on the worst seed, and adds the nominal slot pattern that they make to the other seeds. At ss the pattern spans -0.27 to +0.23 ps, and on the two seeds that were run with the blocks (birch and cedar) it gave their jitter within 0.05 ps. The canceller's line gate delays every edge on its way to the output, and at wire_scale 2 the closing output rise then fell after the end of the run, so the run now ends 0.6 ns after the last line edge instead of 0.45 ns. The canceller's gate flip-flop needs up to half a period to arm after arm rises, and with ref falling 80 ps after arm the gate of seed birch never opened for its single edge at wire_scale 2, so ref now falls 480 ps after arm. No circuit was changed.

# Line pattern over its 6 ps budget from the tap buffers' draws

With every load of the top on the taps, the mismatch bench at ss gives a line and combiner pattern (tap 8 set to T, no settled error) of 6.74 ps on seed cedar and 6.34 ps on willow, against the 6 ps line of the jitter budget. The seeds' jitter with their own settled error is 7.32 ps at worst (birch), inside the 10 ps limit.

The draws were kept on one part of each seed at a time, the other devices left at nominal, in runs of the bench's own deck at the seed's vctrl. The table below gives the pattern at T.

| Draws kept on | cedar | willow |
|---|---|---|
| Every device | 6.74 ps | 6.34 ps |
| Tap buffers of the line alone (Ntap devices of delay_cell) | 6.77 ps | 7.84 ps |
| Starved stages and band switches of the line alone | 1.16 ps | 0.71 ps |
| Edge combiner and tap-0 dummy alone | 1.67 ps | 0.94 ps |
| Output driver alone | 0.88 ps | 0.90 ps |
| Bias generator alone | 0.85 ps | 0.83 ps |

The nominal pattern is 0.79 ps. The tap buffer's first inverter (3 and 2 fins) switches on the cell's slow output node, so its threshold draw of about 12 to 14 mV becomes several picoseconds of tap edge. The starved stages, at hundreds of fins, add little.

Fix: the tap buffer's first inverter went from 3 and 2 fins to 24 and 16, which divides its threshold sigma by about 2.8. Its gate adds 2.9 fF to the cell's output node at tt (gate charge of the two sizes on a 50 ps ramp, 0.42 against 3.33 fF), so the node's fixed capacitor went from 75 to 72.1 fF to keep the node's capacitance. The tuning bench at tt then gave range_high 10.01 GHz (9.969 before), band_overlap 15.77% (16.58) and band_window 1.373 (1.369). The mismatch bench at ss (signoff sim on 2026-12-22, run in a copy of the tree with this change alone) gave a pattern at T of 4.10 ps and 5.57 ps with doubled wire loads, and dj_pp_ps 3.23 and 3.82 ps with each seed's own settled error.

# Model missed the transistor step at ss and ff

The loop bench compares the model with the transistor loop at a 1.2 GHz reference on three parts of one run. In the acquisition the logic presets vmid on the code whose first error is nearest +30 ps. Ten reference periods after out_en the period lengthens by 12 ps for 30 periods and then returns, so each step starts with an error of -12 and then +12 ps. step_error_pct is the largest difference between the two error sequences, comparison by comparison until the transistor error stays within 2 ps, as a share of the part's first transistor error, and the worst part counts. Each step is taken from the mean of the three comparisons before it, in each sequence on its own. The row allows 20%. Attempts 1 to 4 judged the acquisition alone.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | model started at the preset voltage, cell curves | 62% | 195% | 192% |
| 2 | model started where its curve gives the transistors' first error | 13.2% | 46.0% | 89.7% |
| 3 | the chosen code's curve scaled to the running line, and the line's start after arm carried by the model | 5.3% | 7.6% | 23.5% |
| 4 | as 3, and the model's curves interpolated by a monotone cubic instead of straight chords | 4.8% | 7.7% | 14.5% |
| 5 | as 4, judged on the acquisition and the two period steps | 6.1% | not run | 22.4% |
| 6 | as 5, the chosen code's curve and start taken from its line started as the loop run starts it | 4.2% | 5.6% | 10.2% |
| 7 | as 6, after the matched detector, the tap buffer and the sign-sampler change; no change to the comparison | 14.8% | 21.6% | 17.6% |
| 8 | as 7, the chosen code's curve at the two grid points past vmid on the lock side taken from the running line | 12.8% | 16.1% | 11.6% |
| 9 | as 8, with every block curve measured at a 5 ps largest step, and the loop at ff on Gear's rule; the loop bench in CI | 13.99% | 13.32% | 13.97% |

Attempts 1 and 2 ran on cell curves, which read the running line 11 to 13 ps slow (see the note on the running line delay), so the chosen codes gave first errors of only 6 to 12 ps at ss and ff and the model's error was mostly that offset. Attempt 2 hid the offset by moving the model's start and left the first three comparisons unexplained (see the note on the first cycles after arm).

Attempt 3 measures the whole line of the chosen code running at one edge a period at vmid, scales that code's curve to it and writes the excess of the first edges after arm into the parameter file. The model now starts at the same preset voltage as the transistors, and its first error is within 0.9 ps of theirs at every corner. At ff the model then still settled 1.1 mV above the transistors, because the straight chord between grid points 51 mV apart read the line's gain near vmid as 1.25 ps/mV where the running line measures 1.58 ps/mV.

Attempt 4 interpolates every curve of the model with a monotone piecewise cubic (Fritsch and Carlson), which follows the bent delay curve between grid points and gives the loop gain from its slope. The figures of attempts 3 and 4 are from `signoff sim signoff/halm.toml loop` at each corner on the schematic. The first codes' errors remain small at ss and ff (+11.6 and +5.9 ps), because at vmid no code of those corners lies nearer +30 ps.

Attempt 5 kept the acquisition as the worst part. At tt the steps read 3.5 and 4.1%, and at ff 5.5 and 6.1%. The ff acquisition started 2.0 ps low because the loop run starts every node at 0 V and its bias generator and idle band capacitors still settle at arm, while the running line that sets the model's curve and start began at its DC point (see the note on the started line). Attempt 6 runs the chosen code's line once more as the loop run starts it and puts that line's scale and start into the parameter file. The model's first error then lies 0.25, 0.35 and 0.7 ps below the transistors' at tt, ss and ff, and the acquisition reads 2.8, 5.6 and 10.2%. The worst part is now step 2 at tt (4.2%) and the acquisition at ss and ff. The figures of attempts 5 and 6 are from `signoff sim signoff/halm.toml loop` on the schematic; the ff figure of attempt 5 is the same ff run analysed with the parameters of the line started at its DC point.

Attempt 7 is the loop bench at tt, ss and ff on the tree with the detector and pump sized for matching, the widened tap buffer and the sign sampler's change. The ss acquisition started from +56.5 ps on coarse 2 band 1, and the model locked 16 mV above the transistors because the block curve, scaled at vmid, read 18 ps slow at the lock point (see the note on the model's loop gain). Attempt 8 replaces the curve at the two grid points past vmid on the lock side with the running line's delay there; its figures were taken on the transistor runs of attempt 7 with the model run again, and the acquisition at ss fell to 3.3%. The worst parts are now step 2 at tt, step 1 at ss and the acquisition at ff. The figures of the CI run stand in the README.

Attempt 9 is the loop bench as it stands, in the `.ci/run` of 1c40b64 (schematic), and meets the row at every corner.

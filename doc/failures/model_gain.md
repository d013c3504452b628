# Model loop gain differed from the transistors' on the period steps

The loop bench fits e_k = e_1·(1 − a)^(k − 1) + offset to the first 25 comparisons after each 12 ps period step, on the transistors and on the model, and gain_error_pct is |a_model/a_transistor − 1|, worst of the two steps (architecture section 7). The row allows 20%. Step 1 lengthens the period, so tap 8 comes early and the pump lowers vctrl; step 2 restores it.

The loop bench runs of the tree with the matched detector, the tap buffer and the sign-sampler change (signoff sim loop at tt, ss and ff, schematic) gave the figures of the first line of the table. At ss the transistors' fitted decay was 0.047 and 0.056, the model's 0.087 and 0.076.

Cause: the model locked 16 mV above the transistors at ss (0.395 against 0.379 V), on a curve that was wrong there. The chosen code's curve is the block curve of single cells on a quiet bias, scaled to the running line at vmid only. At 0.379 V, 46 mV above vmid, the scaled curve read 852.7 ps where the whole line running at 1.2 GHz reads 834.4 ps, and its slope at the model's lock point was 1.3 ps/mV against 0.9 ps/mV for the line near the transistors' lock point. The running line, run at 0.3325, 0.3675, 0.3789 and 0.3950 V on coarse 2 band 1 at ss, reads 881.0, 844.6, 834.4 and 821.8 ps, a slope that falls smoothly from 1.04 to 0.78 ps/mV. A slower start of the transistors' response, which the free offset of the fit turns into a lower decay, adds to it.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 0 | (the runs above) | 19.0% | 86.8% | 29.6% |
| 1 | the line sees the bias averaged over the edge's way from tap 0 to tap 8 (vctrl + (bias − vctrl)·(τ_b/D)·(1 − e^(−D/τ_b))) in place of the bias one period on | 20.0% | 80.3% | 30.0% |
| 2 | the chosen code's curve at the two grid points past vmid on the lock side is the running line's, and the points further out are scaled with the outer one (attempt 1 kept) | 22.3% | 12.3% | 24.0% |
| 3 | as 2, with the architecture's one-period bias lag (attempt 1 undone) | 25.0% | 5.5% | 23.7% |
| 4 | as 3, each decay fitted with its offset held at the part's own settled error (mean of its last three comparisons) in place of a free offset; analysis only | 20.0% | 6.1% | 27.4% |
| 5 | as 3, with every block curve measured at a 5 ps largest step in place of 10 ps, and the loop at ff on Gear's rule; the loop bench as it now stands | 21.0% | 11.8% | 19.8% |

Attempts 1 to 4 were judged on the transistor error sequences of the runs of attempt 0, with the model run again on their parameter files, changed as the table says; for attempts 2 to 4 the running line was run at the two grid points with the run's own deck. Attempt 5 is the loop bench itself: 21.3% at tt and 12.1% at ss in signoff sim loop of the tree of 96020aa, and 20.97%, 11.76% and 19.80% at tt, ss and ff in the `.ci/run` of 1c40b64, where both loop runs at ff use Gear's rule (doc/failures/loop_step_size.md). At 10 ps ngspice stalled in many cell runs at tt and ff, and at 5 ps the scaled cell curve lay within 0.1 to 1% of the running line at the two lock-side points. Attempts 3 and 5 are what the loop bench now does (function running_points in benches/loop/loop.py). It also brings the acquisition at ss from 21.6% to 3.3% of step_error_pct (row model_agreement), because the model now locks where the transistors lock: 0.3728 against 0.3726 V at tt.

What is left is an asymmetry that the model does not have. On transistors the step that raises vctrl decays faster than the step that lowers it: 0.115 against 0.077 at tt and 0.20 against 0.17 at ff, where the model of attempt 3 gives 0.098 and 0.096, and 0.153 and 0.154. At tt the pump moved vctrl by 0.083 mV a picosecond of error on the rising step and 0.077 on the falling one, against 0.072 and 0.073 in the model of attempt 2. The model's pump currents are the DC currents of the up and down pumps at each vctrl. Scaling them in the parameter file of attempt 3 by those ratios (1.16 up, 1.06 down at tt) moved the model's settled error by 2 ps and made step 1 worse (31.9%), so the difference is not a plain current error. The pump's charge per picosecond of short pulses, and a part of the loop capacitance that may lie behind a resistance, were not measured.

The row stayed open in signoff/pending at tt, with the figures of the CI run.

## Attempts on the measured charge

Design review R33 asked for the charge that the detector and pump put on the loop capacitor for one comparison, measured from a transient, in place of the DC currents times the pulse widths. The model bench now measures it (benches/loop/pump_charge.py) on a copy of the canceller, detector, pump, band 8 loop capacitor and bias generator with their top-level wire loads, vctrl held at vmid through the operating point by a bench switch and let go before arm. The comparisons come 833 ps apart at errors of 0, ±4, ±12 and ±40 ps, taken late and early in turn, and each charge is the capacitor's change over one period times c_loop_ff, less the leakage read between the first two comparisons. The model takes Q(e, v) for the comparison, linear between the measured errors, continued beyond ±40 ps by the DC estimate's change so that the pulse limit still acts, and carried to another vctrl or supply and temperature condition by the summed up and dn currents. The DC estimate is printed beside it by `halm_model step`.

At tt the sweep gives, on coarse 3 at 0.3506 V, the table below (`signoff sim signoff/halm.toml loop --corner tt` of the tree of e053837, schematic). The measured charge is 6 to 12% above the DC estimate on both sides, and the two sides agree within 2%, so the pump gives no asymmetry that the model lacked.

| Error (ps) | -40 | -12 | -4 | 0 | +4 | +12 | +40 |
|---|---|---|---|---|---|---|---|
| Measured (fC) | -2.114 | -0.679 | -0.242 | +0.005 | +0.230 | +0.690 | +2.133 |
| DC estimate (fC) | -2.052 | -0.615 | -0.204 | +0.001 | +0.207 | +0.618 | +2.056 |

| Attempt | Change | gain_error_pct at tt | a step 1, step 2, transistors | a step 1, step 2, model | step_error_pct at tt |
|---|---|---|---|---|---|
| 5 | DC currents (attempt 5 above, for comparison) | 20.95% | 0.0771, 0.1149 | 0.0933, 0.0954 | 13.98% |
| 6 | measured charge at vmid, carried in vctrl by the pump current; the loop bench as it now stands | 35.54% | 0.0771, 0.1149 | 0.1045, 0.1060 | 9.78% |
| 7 | as 6, with rows measured at vqlow, vmid and vqhigh (0.301, 0.350 and 0.399 V) and interpolated in vctrl | 38.06% | 0.0771, 0.1149 | 0.1065, 0.1051 | 10.68% |
| 8 | as 6, with the errors taken in runs of one sign that fall towards zero (+40, +12, +4, 0, then -40, -12, -4, 0), as in a step response, at 0.352 and 0.375 V | 42.57% | 0.0771, 0.1149 | 0.1099, 0.1088 | 12.19% |

Attempt 6 is that run of the tree of e053837 (1273 CPU-seconds, of which 744 in the closed loop and 26.7 in the charge sweep). Attempts 5, 7 and 8 ran the model again (the model's own step, with the rows of the attempt in the parameter file) on the transistor errors of the run of 0aea704 with the same code (coarse 3 band 9, first error +31.26 ps), whose 104 transistor errors agree with those of attempt 6 within 0.0001 ps; the rows of attempts 7 and 8 came from the same deck at tt, run on its own. Attempt 5 there reproduces the 20.97% of the CI run.

Every attempt moves both model decays up together, and none separates them. The transistors' response shows why. Before step 1 the settled error is +1.15 ps; during the longer period it settles near +0.1 ps, and after step 2 it returns to +1.13 ps. The transistor step 1 also barely moves on its second comparison (-10.53, then -10.43 ps) where the model's moves by 0.8 ps at once. A static error that shifts by 1 ps with the period, and a delayed first response, are effects of the line and its bias, not of the charge per comparison: the sweep's zero-charge error moves by less than 0.1 ps between 0.35 and 0.375 V. With its free offset, the decay fit of step 1 reads the shift as a settled offset of +2.13 ps and a slow decay of 0.077. The charge model stays in the bench because the review asked for it and because it brings step_error_pct at tt from 13.98% to 9.78%, but row model_gain stays open at tt, now at 35.54%.

At ss the loop bench of the tree of cbc4f41 with the charge model (`signoff sim signoff/halm.toml loop --corner ss`, schematic, 1320 CPU-seconds, 25.6 in the charge sweep) gives gain_error_pct 18.95%, against 11.76% in the CI run of 1c40b64, with a of 0.0346 and 0.0468 on transistors and 0.0412 and 0.0554 in the model, and step_error_pct 4.90% against 13.32%. There the measured charge on coarse 3 at 0.3329 V is 16% above the DC estimate at +12 ps and 8% above it at -12 ps (+0.523 and -0.479 fC).

At ff the loop bench of the tree of 23c0b13 (`signoff sim signoff/halm.toml loop --corner ff`, schematic, 2136 CPU-seconds, 1079 in the closed loop) gives gain_error_pct 9.70%, against 19.80% in the CI run, with a of 0.1725 and 0.1886 on transistors and 0.1663 and 0.1703 in the model, and step_error_pct 16.07% (the acquisition) against 13.97%. Row model_gain is therefore met at ss and ff and missed at tt, where the charge model moved it from 20.97% to 35.54%.

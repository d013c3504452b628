# Model misses the transistor step by more than 20% at ss and ff (open)

The loop bench compares the model with the transistor loop on the loop's own step at a 1.2 GHz reference: the logic presets vmid on the code whose first error from the block curves is nearest +30 ps, and step_error_pct is the largest difference between the two error sequences, comparison by comparison until the transistor error stays within 2 ps, as a share of the first error.

Attempt 1 started the model at the preset voltage. The block curves run 11 to 13 ps slow against the whole line in the loop (model_offset_ps), so the model's first error was 37.8, 24.5 and 17.4 ps against 24.1, 11.6 and 5.9 ps on transistors, and step_error_pct came to 62, 195 and 192% at tt, ss and ff (loop bench runs with the first switched loop capacitor not yet in place).

Attempt 2 starts the model where its own curve gives the transistors' first error, as the model's agreement is defined on the response and not on the offset of the curves, and prints the offset separately. The sign-off run gave 13.2% at tt, 46.0% at ss and 89.7% at ff. Two causes remain. The chosen codes give first errors of only 6 to 12 ps at ss and ff, because the code is picked from the offset curves, so a few picoseconds of difference are a large share. The first three transistor comparisons also do not follow vctrl (see the note on the first cycles after arm), while the model's error decays from the first comparison.

The row model_agreement stays on signoff/pending with its best figures.

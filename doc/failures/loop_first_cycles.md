# Error holds for the first comparisons after arm

The first transistor loop's lock transient at tt fell from 34 to 24 ps at the first comparison and then held near 24 ps for four cycles while vctrl rose 10 mV. Two causes were found then. The bias generator took about 9 ns to settle after power-up while arm rose at 12 ns, and the line follows vctrl only through the bias generator's decoupled vbn and vbp, whose lag had not been measured.

Fix: the bias generator's start-up path settles vbn, vbp, vcp_n and vcp_p to 1% within 3.2 ns at tt, 4.9 ns at ss and 2.1 ns at ff after power-up (benches/blocks/bias_generator_start_tb.sp), and the logic arms about 30 ns after reset release. The lag of vbn behind a 20 mV vctrl step is measured at every run by the model and loop benches (tau_b, 0.64 to 0.79 ns at tt over the coarse steps, 0.98 ns at ss and 0.45 ns at ff on coarse step 3) and is carried in the model.

The first three comparisons then still did not follow vctrl (tt 24.8, 22.0 and 24.2 ps while vctrl rose 1.6 mV a cycle). The line is held idle until arm, because the canceller opens line_in only then, and its first edges differ from a running line's. The first edge finds the bias generator and the idle band capacitors at rest, vbn then falls and vbp rises by about 1.7 mV as the line's switching loads them, and the bottom plates settle over about ten edges. The first cell also passes the first edge about 1.2 ps late and the second 0.5 to 1.3 ps early, which shifts the first comparison by up to 1.7 ps. The loop bench now measures these start excesses on the running line of its code, and the model carries them (see the note on the running line delay). With them the model follows the first comparisons within 1.2 ps at tt, 0.9 ps at ss and 0.7 ps at ff (loop bench, schematic).

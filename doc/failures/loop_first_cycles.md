# Error holds for the first comparisons after arm

The first transistor loop's lock transient at tt fell from 34 to 24 ps at the first comparison and then held near 24 ps for four cycles while vctrl rose 10 mV. Two causes were found. The bias generator then took about 9 ns to settle after power-up and arm rose at 12 ns, so the line was still speeding up under the first comparisons. The line also follows vctrl only through the bias generator's decoupled vbn and vbp, whose lag had not been measured.

Fix: the bias generator's start-up path settles vbn, vbp, vcp_n and vcp_p to 1% within 3.2 ns at tt, 4.9 ns at ss and 2.1 ns at ff after power-up (benches/blocks/bias_generator_start_tb.sp), and the logic now arms about 30 ns after reset release. The lag of vbn behind a 20 mV vctrl step is measured at every run by the model and loop benches (tau_b, 0.64 to 0.79 ns at tt over the coarse steps, 0.98 ns at ss and 0.45 ns at ff on coarse step 3) and is carried in the model.

Still open: in the sign-off loop runs the first three comparisons still do not follow vctrl. At tt they read 24.8, 22.0 and 24.2 ps while vctrl rises about 1.6 mV a cycle, at ss 11.6, 5.7 and 6.8 ps, and at ff 5.9, 9.0 and 10.2 ps, and the error decays as the model predicts only from the fourth comparison on. A first-order lag of tau_b does not reproduce this, and the cause is not found (signoff/pending, first_comparison).

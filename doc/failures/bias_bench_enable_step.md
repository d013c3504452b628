# Bias start-up bench stopped after en rose

benches/blocks/bias_generator_start_tb.sp stopped with a time step too small shortly after the bias turned on, with a 20 ps step limit at every corner, and at ff the operating point with en low and the line's nodes floating did not converge at all.

Fix: the power-up and en runs use a 2 ps step limit, and the en run starts with en high, takes it low at 1 ns and raises it again over 100 ps at 11 ns, so no operating point is taken with the bias off. The bench now runs at tt, ss and ff.

# Preset levels from a 17.5 kohm ladder

The bias generator made vmid, vlow and vhigh with a 70 kohm ladder, about 17.5 kohm at each tap, so a preset of the loop capacitor through the pump's switch settled with a time constant near 9 ns against a budget of 2 mV in 8 ns.

Fix: a 1 kohm ladder (280, 80, 140, 140 and 360 ohm, with an extra tap at 0.72 of vdd for the converter's current sources) with taps at 0.36, 0.50 and 0.64 of vdd. benches/blocks/bias_generator_start_tb.sp measures a Thevenin resistance of 230 to 250 ohm at tt and 276 to 300 ohm at ss, and 1.2 pF times cap_scale preset through 400 ohm times res_scale from either rail settles within 2 mV of each level in 4.1 ns at tt, 5.8 ns at ss and 2.7 ns at ff. The ladder draws 0.49 mW at tt.

# Pump sank charge at ss while tap 8 was late

The error amplifier's output (err_out) was the joined drains of its NMOS and PMOS input pairs. It could not rise above the PMOS pair's tail node, which sits one source-gate voltage above the replica input. From power-up the replica starts at 0 V, so err_out stayed near 0.3 V, the second stage held trim high and the up source stayed nearly off. This second stable state held at ss with the bias generator's pump current of about 30 µA. With the supply ramped from 0 V and vctrl near 0.24 V, benches/blocks/charge_pump_bias_tb.sp at ss found the replica at 27 mV and trim at 0.40 V, and an up pulse of 75 ps against a down pulse of 45 ps (a +30 ps error) sank 1.03 fC a cycle. This is the drift seen in the loop at ss.

Fix: both input pairs now work into diode loads and reach trim only through current mirrors, so trim can swing to either rail whatever the input level. trim is also set within a few percent by a quarter-size diode copy of the up source, fed from a quarter-size sink, and the amplifier corrects only the rest. From power-up at ss the replica follows vctrl within 2 to 7 mV, and the same bench measures +0.82 fC a cycle at +30 ps and -0.75 fC a cycle at -30 ps, steady over 20 cycles.

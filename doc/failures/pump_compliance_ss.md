# Pump upper compliance of 0.45 V at ss

At ss (0.665 V, 105 C) up and down currents stayed within 10% of nominal only from 0.233 to 0.448 V. Each source was two stacked 40 nm devices in moderate inversion, so it needed well over 0.2 V of drain, and the up-source gate reached 0 V at vctrl = 0.5 V. At ff the up current also collapsed just below 0.2 V.

Fix: the sink is a string of four 40 nm devices, 128 fins each, biased from a diode string of the same shape so that it runs in weak inversion and keeps its current down to about 0.19 V of drain. The up source is the same string in PMOS, trimmed by the replica loop to match the sink at vctrl. The switches are widened to 48 (PMOS) and 32 (NMOS) fins. benches/blocks/charge_pump_tb.sp now holds both currents within 5% of nominal and matched within 2% from 0.18 to 0.46 V at ss with 110 µA of bias, and over at least 0.32 to 0.68 of vdd at every corner for 15, 40, 75 and 110 µA.

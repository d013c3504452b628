# Loop at ss drives vctrl the wrong way

In the loop bench at ss (0.665 V, 105 C) the line is preset in band 2 with vctrl at 0.267 V. Tap 8 then comes 30 to 58 ps after the next tap-0 edge, which should raise vctrl, but vctrl falls by about 2 mV a cycle to 0.14 V at the end of the run, below vlow (0.19 V). The output also shows one interval of 55 ps among intervals of 110 ps.

Cause: the pump's error amplifier held the up source nearly off in a second stable state that it reaches from power-up (see the note on the pump sinking charge at ss). benches/blocks/charge_pump_bias_tb.sp reproduces the sink with the old pump at ss, -1.03 fC a cycle for a +30 ps error, and shows +0.82 fC a cycle with the new one.

With the new pump, the tracking detector and the coarse steps, the loop bench locks at ss on coarse step 3, band 1, with a static phase error of 0.90 ps and vctrl at 0.335 V, inside vlow 0.239 V to vhigh 0.426 V (sign-off run of the loop bench at ss).

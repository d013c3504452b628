# Preset levels from a high-impedance ladder

The bias generator made vmid, vlow and vhigh with a resistor ladder of about 17.5 kohm output resistance. Through the preset switches this charged the 500 fF loop capacitor with a time constant near 9 ns, not the 2 ns that the pump's own bench showed with ideal sources.

Fix: the bias generator's levels now come from a low-impedance ladder, and the pump's preset switches are 24-fin transmission gates of about 350 ohm at ss. benches/blocks/preset_tb.sp presets 1.2 pF times cap_scale from either rail through the real bias generator and the pump. 8 ns after the preset edge vctrl lies within 0.09 mV of each level at ss, and releasing the preset moves it by less than 0.3 mV. An earlier run of the same bench with a resistor ladder of 400 ohm times res_scale in place of the bias generator settled within 0.45 mV at ss.

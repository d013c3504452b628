# Preset levels from a high-impedance ladder (open)

The bias generator makes vmid, vlow and vhigh with a resistor ladder of about 17.5 kohm output resistance. Through the preset switches this charges the 500 fF loop capacitor with a time constant near 9 ns, not the 2 ns that the pump's own bench showed with ideal sources.

Not fixed yet. A buffer or a decoupling capacitor on the three levels is needed before the band search uses the presets. The loop bench sets vctrl by an initial condition and does not depend on them.

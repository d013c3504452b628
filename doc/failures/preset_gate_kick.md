# Preset gates pulled vctrl during power-up

With the supply ramped from 0 V, the inverters that drive the PMOS halves of the pump's preset gates stayed low while vdd rose, so the gates conducted and pulled vctrl toward the still-rising bias levels. vctrl started the loop 18 mV below its preset, and tap 8 began 54 ps late instead of 30 ps.

Fix in the loop bench: the supply is on from the start and the run begins from initial conditions with the preset gates' control nodes high, so vctrl starts within 0.2 mV of its preset and the first error is 34 ps. In the planned sequence the logic holds preset_mid high through reset, so the pump would preset vctrl after power-up. That sequence is not simulated yet, since the logic does not exist.

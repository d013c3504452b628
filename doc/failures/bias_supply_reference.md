# Line delay followed the supply through its reference

The first bias generator took its current from a ladder tap at 0.72 of vdd, so nothing rejected the supply: 7 mV of ripple at 100 MHz moved the output edges by 13.3 ps (supply bench at tt), and a code's delay at vmid moved 22 to 25% over the supply range and 7 to 13% over temperature.

The supply reaches a line at a fixed vctrl in two ways. vmid is half the supply and the control pair steers on vctrl - vmid, so 1 mV of supply acts as -0.5 mV of vctrl. A band's delay falls by about 1.25/V of vctrl at vmid (ln(D(vlow)/D(vhigh)) over vhigh - vlow, 0.196 V at tt), so this share alone is +0.062%/mV at c = 3 and +0.066%/mV at c = 0, most of the 0.08%/mV budget. The reference and the cells make the rest. A starved cell's delay is about C*(vdd/2)/I, so a current of k*vdd/R cancels the cell's own term, and what remains is the switches' share of the delay, which falls with the supply, and the mirrors' channel-length modulation.

Fix: an amplifier holds a resistor (Rref, ideal times res_scale) at vdd - kref, where kref is a fixed fraction of the supply from a resistor divider, and its output is the nmos mirror gate of the ceiling and tail currents. At tt and a fixed vctrl the starver currents rise by 0.098%/mV (nmos) and 0.038%/mV (pmos) (benches/blocks/bias_generator_tb.sp), and the tuning bench gives a delay sensitivity of -0.062 to +0.025%/mV over the coarse steps, so reference and cells together contribute -0.12 to -0.04%/mV against the +0.06%/mV of vmid. The supply bench at tt gives 1.13 ps against 13.3 ps.

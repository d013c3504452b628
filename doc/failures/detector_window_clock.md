# Starved window flipped at 27.5 ps

The first starved window delay sat behind an inverter loaded by the 26-fin stage input and was restored by a second inverter, while each window sampler was clocked through only two inverters from the other flip-flop. The fixed gates added about 15 ps to the stage delay, and the window flipped at +27.5 and -27.5 ps at tt for T = 814 ps, where T/64 is 12.7 ps.

Fix: each window sampler is clocked through four inverters, the first carrying an 8-fin gate load, so that the clock path matches the data path's fixed gates and the sampler setup time. The stage capacitors were then set to 1/40 of a cell node, because the stage's own parasitic capacitance is a larger share than in the cell. benches/blocks/phase_detector_tb.sp measures the flips at +10.5 and -11.5 ps at tt for T near 833 ps, and at +15.5 and -16.5 ps for T = 1250 ps.

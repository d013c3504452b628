# Window edges spread from 10.5 to 23.5 ps

The window flipped at +-16 ps at tt, +-23.5 ps at ss and +-10.5 ps at ff, because its delay was a fixed loaded inverter. At ss the window passed errors close to the 24 ps phase error at which output phases reach 40%, and at ff it was barely above the 10 ps static phase limit.

Fix: the window delay is one starved stage on vbp with its fixed and band capacitors at 1/40 of a cell node, so it follows T like the line. benches/blocks/phase_detector_tb.sp measures the flips within 1 ps of each other for either edge first, at 10.5 to 11.5 ps for T near 833 ps and 15.5 to 16.5 ps for T near 1250 ps at tt, ss and ff.

# Window edges spread from 10.5 to 23.5 ps

The window flipped at +-16 ps at tt, +-23.5 ps at ss and +-10.5 ps at ff, because its delay was a fixed loaded inverter. At ss the window passed errors close to the 24 ps phase error at which output phases reach 40%, and at ff it was barely above the 10 ps static phase limit.

Fix: the window delay is one starved stage on vbp with its fixed and band capacitors at 1/40 of a cell node, so it follows T like the line. benches/blocks/phase_detector_tb.sp measures the flips within 1 ps of each other for either edge first, at 10.5 to 11.5 ps for T near 833 ps and 15.5 to 16.5 ps for T near 1250 ps at tt, ss and ff.

With every wire load doubled the window sampler's clock chain slowed against the data path, and at ss on coarse step 3, band 1 (T near 860 ps) the model bench's detector measurement found window low at every offset from 0 to 50 ps, so the loop bench at ss and wire_scale 2 stopped. The gate load on the first inverter of each clock chain was halved to 4 fins, which moves every flip by about 4 ps. The model bench's detector measurement (2 ps resolution) then gives 14 and 18 ps at tt and ss for T near 850 and 1250 ps, 10 to 14 and 18 ps at ff, and 18 and 22.5 ps at ss with wire_scale 2. The last is above the 20 ps design target and below the 24 ps at which output phases reach 40%. benches/blocks/phase_detector_tb.sp has not been rerun since this change.

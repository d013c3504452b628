# Pump pulse cut-off spread from 60 to 165 ps

up and dn were cut off by a five-inverter delay, which gave about 99 ps at tt, 165 ps at ss and 60 ps at ff. At ss a missing edge then moved the line by more than the a·100 ps that keeps every output phase above 44%.

Fix: the cut-off is a copy of the line's delay cell, biased from vbn and vbp and switched by the band bits, so it follows T across corners, coarse steps and bands. benches/blocks/phase_detector_tb.sp measures the limit between 0.97 and 1.01 of T/8 at tt, ss and ff for T near 833 and 1250 ps, and at ff for 1000 ps.

# Rail-to-rail ratio above 1.40 on the slow coarse steps

With one steered share of the ceiling for every coarse step, the tuning bench measured a rail-to-rail ratio D(vss)/D(vdd) of 1.30 on coarse step 3 and 1.45 on coarse step 0 at tt, and 1.49 on coarse step 0 at ss. A line starved harder follows its current more closely, as its switches limit less: the delay went as the current to the power 0.6 on coarse step 3 and 0.9 on coarse step 0.

Fix: the tail of the control pair is split into a base and three segments switched by the coarse code (coarse0, coarse1, and both), so the steered share grows with the coarse step. Every band of every coarse step now stays between 1.27 and 1.39 at tt, ss and ff, with wire_scale 1 and 2 (tuning bench).

# Window edges 4 ps asymmetric

The window samplers carry about +-2 ps of history from their previous state, and the first bench swept the offset from outside the window on one side only.

Fix: the bench sweeps outward from zero on both sides, and each sampler's delay is one loaded inverter. The window flips at +15.5 and -16.5 ps at tt.

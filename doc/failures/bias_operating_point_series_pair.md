# Bias operating point failed at -40 C on coarse step 1

The tuning bench stopped at tt in its run at 0.665 V and -40 C, and at ff in its fine-code transient, with "Transient op failed, timestep too small" on coarse step 1 alone. The operating point of the bias generator by itself failed there too, while a transient from a supply ramp settled. At c = 1 both devices of each series pair that switches the c = 2 dilution of kref are off, and the node between them, held only by the leakage of two off devices, stopped Newton, gmin and source stepping. An rshunt of 10 Gohm, or removing the pair, let the operating point converge.

Fix: one device at each pair's middle node, gated by coarse1, holds it at its rail while coarse1 is low, and the pairs use lvt devices. The tuning bench now runs at tt, ss and ff, including every supply and temperature extreme.

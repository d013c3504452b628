# Drift monitor bench lost its operating point at -40 C

With vctrl held 20 mV above vqhigh at the start, the operating point failed at ss and -40 C: gmin and source stepping failed and every node voltage came back as NaN. Later, with the supplies at full value and vctrl at 0 V, the same failure appeared at -40 C on every process.

Fix: the block bench and the seed runs ramp every supply from 0 V over 20 ns and start vctrl at 0 V, so the operating point is the trivial one, and output edges are counted from 100 ns on.

# Bias-lag bench had no operating point at ff

With the line, the detector and the pump loading vbn and vbp, the bias-lag deck's operating point failed at ff ("Transient op failed, timestep too small"), as the detector's own bench found before.

Fix: when the operating point fails, benches/loop/blocks.py runs the bias-lag deck again from a power-up at a 10 ps largest step, with a second copy that gets no vctrl step. The lag is fitted to the difference of the two copies, which takes out what is left of the power-up settling, and vbn and vbp must hold within 2% of the step's move for 2.5 ns before it.

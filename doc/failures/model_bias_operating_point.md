# Bias table lost one control voltage at tt

The reworked bias generator has a low-impedance ladder, and a separate operating point of four generators at each grid voltage failed to converge at 0.525 V at tt, leaving that point as nan.

Fix: benches/loop/blocks.py reads vbn, vbp and the levels from one DC sweep of vctrl in vdd/100 steps, which lands on every grid voltage and converges at each point from the one before.

# Pump error amplifier could not reach the up-source gate level

A single-stage error amplifier with complementary inputs, driving the up-source gate directly, could not pull the gate low enough at high vctrl, because the output of the NMOS input pair stays above about vctrl - 0.2 V.

Fix: a second gain stage with Miller compensation and a nulling resistor (5 kohm, 500 fF) drives the up-source gate.

# Activity detector defeated the DC operating point

A Schmitt trigger after the activity detector's ramp node made the DC operating point fail (gmin and source stepping both failed), and even plain inverter chains needed gmin stepping. Decks with several bistable blocks did not converge at all.

Fix: the Schmitt trigger was replaced by four inverters whose first stage trips low. The benches of the activity detector and divider power up by ramping the supply from 0 V, and the whole-loop deck starts from initial conditions (uic), instead of solving a DC operating point.

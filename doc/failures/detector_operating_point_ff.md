# Detector and canceller defeat the operating point at ff

At ff (-40 C) neither the detector nor the canceller reaches a DC operating point: gmin and source stepping fail with NaN on ref_pd, although single gates and one flip-flop converge and the same deck converges at 25 C.

Fix: their benches start the transient from initial conditions (uic) with reset asserted, and the whole-loop deck starts from initial conditions in the same way.

# Line trials stalled ngspice at ff

At ff (-40 C, 0.735 V) line trials of the loop bench stopped with a time step too small at ref_pad, just after the first edge entered the line. A pad capacitance of 20 to 200 fF, gmin and a shunt resistance on every node did not help. With a 1 ps largest step, or with trapezoidal damping (xmu 0.2), the trials ran; damping moved the line delay by 7 ps, so it was not used.

Fix: line trials run with a 1 ps largest step at every corner. The closed-loop run keeps a 2 ps step, which ran at tt and ss.

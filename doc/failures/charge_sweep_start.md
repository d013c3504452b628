# Charge sweep started from initial conditions set the pump's trim loop ringing

The first charge sweep started the canceller, detector, pump, capacitor and bias generator from initial conditions, with vctrl set to 0.35 V and every other node at 0 V. At the first instant vctrl jumped by 3.7 mV, and the first comparisons at zero error put -1.5, -1.3 and -1.2 fC on the capacitor, more than a 12 ps error gives. The capacitor still moved by up to 220 nA between comparisons, and that current rang with a period of about 3 ns for some 5 ns. A second try set every node of the bias generator, pump and capacitor from their operating point with vctrl held, but the transistors' internal drain and source nodes, which cannot be named in an initial condition, still started at 0 V and gave a 1 mV kick with the same ringing. The pump's trim loop (the replica, its 200 fF node and the error amplifier) is slow and underdamped, so it carries such a kick over several comparisons.

Fix: the sweep now starts from the whole circuit's operating point with vctrl held at its start voltage by an ideal bench switch, which opens 100 ps into the run, before arm rises. The zero-error comparisons then put +0.005 fC on the capacitor and the leakage reads 0.97 nA at tt. The operating point converged at tt and ss. At ff (-40 °C) it fails, as the detector's and canceller's do (ngspice: transient op failed), so the sweep there powers up from 0 V with initial conditions and holds vctrl through the switch for 8 ns, past the bias generator's settling and the trim loop's ringing, before it lets go. Run on its own at ff on coarse 3 at 0.3675 V, that start gave -0.06 fC at zero error, +0.927 and -0.980 fC at ±12 ps and a leakage of -0.01 nA, in 36.7 CPU-seconds.

Between comparisons the capacitor still moves by up to 8 nA after a 40 ps error, the trim loop's tail. The leakage is therefore read once, over the quiet part of the first comparison at zero error, and each charge is the change over its whole period, so the tail counts to the comparison that caused it.

## CPU

The sweep on every coarse step at vmid took 124.7 CPU-seconds at tt on a loaded machine. Only the coarse steps that close the loop (those the search keeps at 0.8, 1.0 and 1.2 GHz and the loop bench's own) are now swept, and the other rows are carried from the nearest swept one by the pump current. At tt that is coarse 3 alone, 26.7 CPU-seconds, which saved 98 CPU-seconds a model and loop bench run. A 5 ps largest step in place of 2 ps moved the charge at ±4 ps by up to 12% and saved no CPU time, so the sweep keeps 2 ps.

In the loop bench at ff (tree of 23c0b13) the sweep covered coarse 1, 2 and 3, each from a power-up after its operating point failed, and took 203 CPU-seconds besides the three failed starts, over the 60 that the sweep should cost. Coarse 2 and 3 read a leakage of -0.01 nA and -0.04 and -0.06 fC at zero error. Coarse 1, with the lowest current, read -7.3 nA and -0.14 fC, and its ±4 ps charges (+0.044 and -0.238 fC) lean towards dn, so its bias and trim loop had most likely not settled within the 8 ns hold. The hold at ff should be set from the bias generator's settling at the lowest coarse step swept, and the operating point's failure there, which costs a run a coarse step, avoided; neither was done.

A power-up at 2 ps stalled about 11 ns into every run at ff, and each ran again at 1 ps. The sweep now powers up at 1 ps from the start, and at ff every coarse step powers up without first seeking the operating point, which gives the same rows in one run a coarse step (doc/failures/model_bench_cpu.md). The hold and the coarse 1 row at ff are unchanged.

# Offset bench stops in its operating point at ff

At ff (-40 C) the offset bench's circuit of canceller, detector, pump, bias generator and loop capacitor has no DC operating point from scratch. Gmin and source stepping fail, and ngspice's own transient fallback then stops with "timestep too small", so the bench ended before its first seed. The same circuit with the nominal circuit's node voltages as .nodeset also fails at ff, with singular-matrix warnings on the internal nodes of gate-load and keeper devices.

Fix: the nominal operating point is taken from a 10 ns transient with the supplies ramped over 3 ns (optran), and every run carries a 10 GΩ shunt on each node (rshunt), with which each seed's operating point converges from the nominal nodeset in a fraction of a second. The shunt draws 70 pA at most. The bench also takes the loop code, the settled control voltage and the tap edges of each corner's own loop run (coarse 2, band 13, vmid + 9.6 mV and 9.4 ps edges at ff) in place of the slow corner's. benches/offset/offset.py now runs at ff.

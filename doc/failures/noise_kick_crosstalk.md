# Line kicks moved the combiner's delay in the noise bench

The first kick plan of the noise bench put line kicks into cells 1 to 8 and latch and driver kicks onto output edges 1 to 4, each read against the same quantity in the clean periods on either side. The combiner's delay (clk_out edge less tap edge) then moved by up to 0.10 ps in periods that carried no latch or driver kick, against a largest latch shift of 0.96 ps. Two couplings were found at tt:

| Coupling | Effect |
|---|---|
| A kick on a cell's mid or out node changes the slope of that cell's tap edge as well as its time, and the pulse generator's delay follows the slope | up to 0.04 ps on the kicked cell's output edge |
| A kick on a resting mid node reaches vbp through the starver's drain, and every edge then in flight moves | 0.08 ps on edge 7 of the previous period |

Fix: line kicks go into cells 1 and 2 (mid) and 5 and 6 (out) by turns, and latch and driver kicks onto edges 3, 4, 7 and 8, which no line kick reaches, at 0.06 fC. The floor is read on cells 4 and 8 and on the kicked output edges from two periods before the first kick. The noise bench at tt now reads a floor of 0.030 ps on the line and 0.039 ps on the combiner and driver, under 7% of the largest shift of every class.

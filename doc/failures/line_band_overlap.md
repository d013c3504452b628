# Band overlap of 5% at the preset levels

With vlow and vhigh moved to 0.36 and 0.64 of vdd, adjacent bands overlapped by only 5% at tt (band 0 at vlow 407 ps against band 1 at vhigh 387 ps, benches/blocks/delay_line_range_tb.sp) against a budget of 12%. The control pair covered little of its range between the levels (see bias_pair_triode.md), and one 15 fF band unit was 14% of the cell node at band 0.

Fix: the folded control pair, which raises a band's vlow to vhigh delay ratio to 1.26 to 1.31, and band units of 12 fF on a 75 fF fixed capacitor. The tuning bench now reports a least overlap of 14.3% or more at every corner and wire load.

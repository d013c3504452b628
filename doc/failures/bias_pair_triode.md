# Control pair steered only 60% of its tail by vhigh

With the pair's vctrl side drained straight into vbp (about 0.25 V at tt), that device entered triode as vctrl rose past vmid, and the pair had steered only 60% of its tail into the line's reference by vhigh. Starver current changed by only 1.34 between vlow and vhigh against 1.63 rail to rail, and the vlow to vhigh delay ratio of a band was 1.20.

Fix: the vmid side of the pair now drains into a pmos fold diode and its current is returned to vbp and subtracted from a fixed ceiling, so both pair devices stay saturated. The pair is 32 fins a side near weak inversion, and 86% of the rail-to-rail current change now falls between vlow and vhigh (benches/blocks/bias_generator_tb.sp at tt).

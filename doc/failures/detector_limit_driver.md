# Line-cell pulse limit cut off at 1.54 T/8

The first tracking limit drove a copy of the line's delay cell from q through one inverter of 3 and 4 fins and took the cut-off from the cell's buffered tap. That inverter needed 45 ps to swing the cell's 336-fin input and the tap buffer added 16 ps, so up was cut off 157 ps after it rose, against a T/8 of 102 ps at tt.

Fix: the copy starts from the flip-flop's set node, which falls one gate before q, through inverters of 4/6 and 16/24 fins. Its unbuffered output drives the pump gate, whose pull-up on that input is widened to 6 fins so that it switches near the middle of the slow ramp. benches/blocks/phase_detector_tb.sp measures the limit at 1.01 T/8 at tt and 0.99 T/8 at ss for T near 833 ps.

# Output duty cycle of 46 to 47%

A set reaches q through one more inverter than a reset does, so q rose 25.6 ps after an odd tap and fell 18.9 ps after an even tap.

Fix: a strong 4-fin q pull-up beside the 5-fin pull-downs, giving 20.5 ps against 18.6 ps and 50.5% duty at clk_out at tt.

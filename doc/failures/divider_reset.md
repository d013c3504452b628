# Divider reset needed reference edges

The first divider reset only through its clocked path, so clk_logic sat high at power-up until reference edges arrived.

Fix: two PMOS devices driven from reset_n hold the half and quarter nodes high directly, so clk_logic is low within 60 ps of reset_n falling, with or without a reference.

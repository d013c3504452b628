# Gate bench counted a start-up spike as a runt at ff

The gate bench's power-up case failed loss_pulse at ff with 0%. clk_out crossed vdd/2 once before out_en rose, 12 ps after the start, and peaked at 0.389 V for about 3 ps (vdd/2 is 0.368 V). The deck started with every node at 0 V and the supply already at 0.735 V, so the output driver's stages began in contradictory states and the last one pulled clk_out up until the earlier ones had charged. The bench counts any output rise before out_en as a 0% pulse, as a gating failure must be counted.

The supply now ramps from 0 to vdd over 0.3 ns. The output then peaks at 0.26 V in the first nanosecond, no output edge comes before out_en at any corner, and the power-up case gives 47.7% at ff (the narrowest enabled phase).

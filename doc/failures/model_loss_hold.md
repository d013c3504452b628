# Model's loss hold could not see the output gate

The model's reference-loss cases read the hold from the last reference edge to the last fall of clk_out before the reference returned. The line drains and the latch comes to rest low within one period of the last edge whatever the output gate does, so loss_hold_periods was exactly 1.00 by construction at every corner. A gate whose enable stayed high would have passed: the search that follows the return runs the line in its trials, and those pulses come after the return, where the hold was no longer read. Only a rising clk_out edge between ref_lost and the new out_en was refused.

Fix: the hold now runs from the last reference edge to the first rise of out_en after the return (to the return itself when out_en stayed high), and clk_out must be quiet from there on, so every pulse of the search's trials counts (model/output.cpp, stop_figures). Any clk_out edge, rising or falling, between ref_lost and that rise of out_en fails the case. The narrowest phase is taken over every clk_out phase of the case, whatever out_en did. The model's unit tests drive the output with its enable stuck high through a stop and a search trial: the hold grows past 20 ns and the trial's edges are counted, while a working gate holds for 800 ps (tap 8 of the last edge) with no edge.

On the model, whose gate follows the driver's two flip-flops, the figures do not move. The table gives the present reading from signoff sim of the model bench on this branch at each corner, and the earlier reading from the earlier model on the same run's parameters and activity time-outs (model).

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| loss_hold_periods, earlier reading | 1.000 | 1.000 | 1.000 |
| loss_hold_periods, to the new out_en | 1.000 | 1.000 | 1.000 |
| loss_min_pulse_pct, earlier reading | 45.85 | 47.83 | 45.59 |
| loss_min_pulse_pct, every phase | 45.85 | 47.83 | 45.59 |

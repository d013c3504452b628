# Loss rows on transistors could not see the output gate

The gate bench read the hold to the last fall of clk_out after the last reference edge, and the draining line and latch give that fall within a period whether the output gate works or not (0.76 to 0.80 T on transistors). The narrowest phase counted only phases wholly inside out_en, and the CI stop case ended 12 reference periods after the return, before the canceller re-arms. A driver whose enable is stuck high could therefore pass loss_hold on every stop.

Fix, in benches/gate/gate.py and loss.py:

- The hold runs from the last reference edge to the last clk_out edge before the new out_en, and clk_out must stay low from that edge up to the new out_en. When ref_lost never rose the hold ends at the return, and when the relock is not awaited it ends at the end of the record.
- Any clk_out edge after the rise of ref_lost and before the new out_en gives a hold of 1e9 periods, which fails loss_hold.
- Every phase of clk_out counts in min_pulse_pct, whatever out_en does. An output rise before the first out_en still gives 0%.
- The run stops at the first output rise while the gate must hold clk_out low (before the first out_en, or from ref_lost to the relock), because that rise already decides the figure. The bench first printed the figure that the rise decides and left the other one out, so its row failed for want of a value. It now prints both as failed, a hold of 1e9 periods and 0%, because the cases after the rise were not run (doc/failures/gate_cpu.md).
- At ss the CI run awaits the relock after the 20 ns stop. Once the first entry has started, the bench writes search bypass off with the band override kept, so the restart after the return runs the window check of the overridden band (preset_fast, then preset_slow) before the entry and the relock.

The planted fault driver_enable (faults/driver_enable.patch) ties the data input of the driver's enable synchroniser to vdd. On `signoff sim signoff/halm.toml gate --corner tt` in a patched copy of the tree, clk_out rose at 24.62 ns, 1.5 ns after the first arm and before out_en, so the run stopped there and gave min_pulse_pct = 0 (loss_pulse missed) in 105 CPU-s, and at ss and ff it stopped likewise at 36.66 and 24.56 ns in 139 and 188 CPU-s. The unpatched bench met both rows with hold_periods 0.804 and min_pulse_pct 49.13 at tt. At ss it relocked 177.61 ns after the return with no output edge between ref_lost and out_en, and gave hold_periods 0.791 and min_pulse_pct 45.85 (schematic).

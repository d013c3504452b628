# Drift monitor chattered under mismatch

The first comparators steered one copy of 16/192 of the mirror diode either into the diode node (below the level) or into amp (above it) through two pmos switches that shared a drain. While the switches changed over, both conducted for a moment and joined amp to the mirror node, whose 8 fF held amp near the trip level. Without mismatch the block switched cleanly, but at ss five of the ten seeds lost the held state: drift_low toggled up to 2525 times in one sweep (a relaxation near 9 ns), and another seed showed 25 mV of hysteresis on the high comparator. At 105 C the same path also raised the nominal hysteresis to 7 to 9 mV.

Fix: two separate copies, each with its own switch and drain, so amp and the mirror node are never joined. benches/blocks/drift_monitor_seeds.py at ss then ran every seed with one edge in each sweep window, a hysteresis of 4.3 to 6.5 mV and a worst offset of 4.5 mV. The nominal hysteresis at 105 C fell to 5.1 to 5.4 mV (benches/blocks/drift_monitor_tb.sp).

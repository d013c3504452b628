# Line range does not span the corners

Delay spreads about 2.8 times between ss and ff: cap_scale gives +-20%, transistor current another +-35 to 50%. At ff band 15 at vlow gave 797 ps against the 1311 ps the range budget needs (4/Tmax of band 15 at most 3.05 GHz). At ss band 0 at vhigh gave 692 ps, inside the 800 ps budget. At tt the line spanned 416 to 1452 ps, and every band kept its rail-to-rail ratio at 1.36 with 14 to 22% overlap.

Fix: the bias generator's pmos mirror master is switched by the coarse code (24, 36, 60 and 72 fins for c = 3 to 0), so the line and pump currents take four steps over a ratio of about 2.3 (Icp at vmid from 22.6 to 52.1 uA at tt, benches/blocks/bias_generator_tb.sp) while the control converter stays fixed. The cell's fixed capacitor is now 75 fF and its band units 12, 24, 48 and 96 fF. The tuning bench (benches/tuning/tuning.py) gives these figures at wire_scale 1 and 2.

| Corner | wire_scale | fout_low_ghz | fout_high_ghz | overlap_min_pct | window_ratio_max | coarse_overlap_min_pct |
|---|---|---|---|---|---|---|
| tt | 1 | 1.49 | 9.74 | 16.2 | 1.355 | 140 |
| tt | 2 | 1.49 | 9.66 | 16.3 | 1.355 | 138 |
| ss | 1 | 0.87 | 5.82 | 14.3 | 1.384 | 150 |
| ss | 2 | 0.87 | 5.77 | 14.6 | 1.384 | 148 |
| ff | 1 | 2.72 | 16.72 | 17.1 | 1.323 | 122 |
| ff | 2 | 2.72 | 16.62 | 16.2 | 1.324 | 120 |

# Delay drift on coarse step 3 above 4%

With the reference at (vdd - kref)/Rref, a code's delay at a fixed vctrl no longer follows the supply through its current, and coarse steps 0 to 2 drift by 1.0 to 2.5% of their middle value over the supply and temperature extremes at every corner. Coarse step 3 runs the most current, its switches limit it most, and their delay rises with temperature: at ff it is 506 ps at -40 C and 566 ps at 105 C (0.665 V) on band 8, at ss 1180 to 1284 ps. A current rising with temperature would take this out on coarse step 3 but would speed up coarse step 0 at high temperature, where the delay already falls by 1.5 to 2.7%.

| Attempt | Design | tt | ss | ff |
|---|---|---|---|---|
| 1 | R-2R fine code, reference from a pmos source into Rref | 5.08% | not run | not run |
| 2 | reference from the mirror gate of the ceiling, Rref to vdd | 4.36% | 4.22% | 5.58% |
| 3 | as 2, c = 3 tail segment 80 nm long | 4.47% | 4.35% | 5.68% |

Best figure: attempt 2, 4.36, 4.22 and 5.58% at tt, ss and ff (tuning bench, drift_pct, coarse step 3; the other coarse steps stay within 2.5%). Attempt 3 was made for the band window at ff and is the design in place.

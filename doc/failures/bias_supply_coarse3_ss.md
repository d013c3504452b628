# Supply sensitivity on coarse step 3 at ss

At a fixed vctrl the vmid share of the supply sensitivity is +0.062 to +0.066%/mV (the delay rises with the supply), and the reference and the cells together make -0.12 to -0.04%/mV, most negative on coarse step 3, whose switch-limited cells speed up with the supply. At ss that coarse step measured -0.112 to -0.117%/mV, while coarse step 1 at ff measured +0.069%/mV. The spread between the two, 0.18%/mV, is wider than the +-0.08%/mV window, so no change of the reference's own supply coefficient brings both inside.

| Attempt | Design | tt | ss | ff |
|---|---|---|---|---|
| 1 | R-2R fine code, reference from a pmos source into Rref | 0.073%/mV | not run | not run |
| 2 | reference from the mirror gate of the ceiling, Rref to vdd | 0.060%/mV | 0.112%/mV | 0.069%/mV |
| 3 | as 2 with binary fine switches and the 80 nm c = 3 tail segment | 0.062%/mV | 0.117%/mV | 0.064%/mV |

Best figure: attempt 2 at ss, 0.112%/mV on coarse step 3 (tuning bench, supply_pct_per_mv); tt and ff meet 0.08%/mV. The supply bench at tt, where the ripple runs at 100 MHz on the loop's code at 1.2 GHz, gives 1.13 ps against the stretch row of 6 ps.

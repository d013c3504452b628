# Lock window as a share of T

The window delay is a starved stage biased from vbn and vbp, so the window follows the line and therefore T. A window that tracks T spans a factor of 1.5 between 1.2 and 0.8 GHz, while the earlier target of 13 to 20 ps spans 1.54, so that target could not be met with any mismatch margin (doc/failures/window_matching.md). The budget is now a share of T (architecture section 4): each window edge at least three sigma of the seeds' flip points plus the worst seed's settled error plus 2 ps, and at most 2% of T, at every reference frequency.

## 1. Measurement

The offset bench finds, for the code that the band search chooses at 1.2 GHz and for the one it chooses at 0.8 GHz, the control voltage at which one edge through the nominal line on its bias generator takes T from tap 0 to tap 8. The 0.8 GHz codes follow the search rule (the fastest coarse step whose band 14 is late at vlow, then the band nearest T at vmid) on the tuning bench's curves: coarse 3 band 15 at tt, coarse 3 band 8 at ss and coarse 1 band 13 at ff. The nominal detector is then swept from 1.0 to 2.6% of T in 1 ps steps on each code's bias. Each edge is held to the budget, the nearer one to the floor and the farther to the cap. A single edge runs 0.6% slower than the settled running line at ss, so the bench's control voltage lies about 7 mV above the loop's, and every figure it makes moved a little against the earlier runs, which held vctrl at the loop runs' value.

The seeds' flip points need each seed's detector edges, 143 CPU-s at ff and 191 CPU-s at ss, which the CI run cannot carry. The CI run therefore takes the sigma of a named earlier run, printed with the floor, and `make window-sigma` uses its own. The worst seed's |e0| and the window itself come from the same run. At 0.8 GHz the sigma and e0 of the 1.2 GHz code stand in, as no seed is run on the 0.8 GHz code.

## 2. Result

The figures below come from the offset bench of commit dc5905a at ss and ff (schematic, wire_scale 1), run by `make window-sigma`, so that the sigma is that of the same run. The CI runs of the same commit gave the same window, e0 and shares, and printed the floor with the sigma of the CI run of 96020aa (1.04 and 0.70 ps), 7.66 and 6.19 ps. The bench now names the window-sigma run of dc5905a instead.

| Figure | ss | ff |
|---|---|---|
| Window edges at 1.2 GHz, late and early | 14.50, 14.50 ps | 15.50, 15.50 ps |
| Share of T at 1.2 GHz (833.3 ps) | 1.740% | 1.860% |
| Window edges at 0.8 GHz | 21.50, 21.50 ps | 23.50, 23.50 ps |
| Share of T at 0.8 GHz (1250 ps) | 1.720% | 1.880% |
| Flip-point sigma, late and early edge | 0.955, 0.473 ps | 0.485, 0.702 ps |
| Seeds' edges, least to largest | 12.51 to 15.55 ps | 13.50 to 15.55 ps |
| Worst seed's \|e0\| | 2.54 ps (cedar) | 2.09 ps (hazel) |
| Floor | 7.40 ps | 6.19 ps |
| Margin to the cap at 1.2 and 0.8 GHz | 2.16, 3.50 ps | 1.17, 1.50 ps |
| Margin to the floor at 1.2 and 0.8 GHz | 7.10, 14.10 ps | 9.30, 17.31 ps |

Both corners meet the budget at both references, and every seed's own edges lie under the cap at 1.2 GHz. The cap leaves 1.2 ps at ff and 1.2 GHz, about one sweep step.

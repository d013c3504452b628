# Band window at ff and band overlap at ss outside their budgets

With the current set by the resistor, the line follows the steered current closely at ff, where its switches are fast and the control pair is cold and steep, and loosely at ss. The same tail share then gives a rail-to-rail band ratio of up to 1.45 at ff (coarse steps 2 and 3) and a vlow-to-vhigh span of only 1.19 to 1.23 at ss, so the least band overlap at ss is 8.3%. The first bias, whose current fell at ss and rose at ff, gave 1.32 at ff and 14.3% at ss. The window budget is 1.40 and the overlap budget 12%. The rows (1.5 and 5%) are met.

| Attempt | Design | window at ff | overlap at ss |
|---|---|---|---|
| 1 | reference from the mirror gate of the ceiling, c = 3 tail segment 40 nm | 1.451 | 8.3% |
| 2 | c = 3 tail segment 80 nm, share 0.373 against 0.380 | 1.442 (1.445 at wire_scale 2) | 7.8% (8.0% at wire_scale 2) |

A smaller tail share moves the window towards its budget and the overlap away from its own, so the two cannot both be met by the tail alone. A tail that grew with temperature would help both.

# Fine code steps alternate at 105 C

With every fine switch of 1 to 8 fins (rvt) and kref resistors of 2.6 to 246 Mohm, the tuning bench at ss gave a step of 0.475% at code 31 against 0.36% at codes 0 and 62, and an operating-point sweep of the bias generator alone at ss gave current steps of 0.40% on every bit-0 carry, 0.45% on bit 1 and 0.50 to 0.55% on bits 2 to 5. The least significant leg carries about 4 nA into kref, and an off switch at 105 C leaks a few tenths of a nA into the same node against the bit's own change, so the small bits lost up to a tenth of their weight.

Fix: the kref resistors are a quarter of their first values (kref sees 100 kohm at c = 3) and the filter capacitor four times larger (3.5 pF), and the switch fins are binary like their resistors (1 to 32). On-resistance and leakage then scale every bit alike and change only the overall step. The sweep at ss now rises smoothly from 0.372% at code 0 to 0.434% at code 62 on coarse step 0.

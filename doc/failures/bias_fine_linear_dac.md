# Fine steps of a linear supply-fraction DAC

The first fine code moved the supply fraction of the bias generator's reference through an R-2R ladder, so the reference current rose linearly with the code, by 0.5% of its middle value a code. The tuning bench at tt gave steps of 0.21 to 0.54% of the line delay. Two causes add up. A linear current has a relative step that falls by 1.37 from code 0 to code 63 over a range of +-16%. And the line follows its current less closely on the fast coarse steps, where the switches limit more: the delay went as the current to the power 0.91 at c = 0 and 0.65 at c = 3 at tt, so one current step gave 1.4 times the delay step at c = 0 that it gave at c = 3.

Fix: every bit switches its own resistor into kref, to vdd while low and to vss while high, with the vdd resistor about a quarter of the vss one. The total conductance falls as the code rises, so the reference current goes as (A + code)/(B - code) and its relative step holds within 10% over the 64 codes, rising slightly towards code 63 where the line responds less. The slower coarse steps dilute kref with equal conductances to vdd and vss (0.31 of the c = 3 conductance at c = 2, 0.66 at c = 0 and 1), which scales the step without moving the middle code. The tuning bench at tt now gives 0.34 to 0.42% (coarse 0 to 3, band 0).

# Loop at ss drives vctrl the wrong way (open)

In the loop bench at ss (0.665 V, 105 C) the line is preset in band 2 with vctrl at 0.267 V. Tap 8 then comes 30 to 58 ps after the next tap-0 edge, which should raise vctrl, but vctrl falls by about 2 mV a cycle to 0.14 V at the end of the run, below vlow (0.19 V). The output also shows one interval of 55 ps among intervals of 110 ps.

Not diagnosed yet. The pump's block bench at ss holds its currents only from 0.233 to 0.448 V, so the up source may collapse near the preset. The detector's pulse cut-off of 165 ps at ss and the bias generator's slower start at ss are the other suspects. The row lock_corners stays on signoff/pending.

# Output edges follow the supply

The supply bench at tt adds 7 mV peak-to-peak ripple at 100 MHz to the supply of the line, its bias generator, the combiner and the output driver, with vctrl held at its value without ripple and the line delay set to T at 1.2 GHz. The output's rising edges then move 13.3 ps peak to peak against the same edges without ripple, against 6 ps for the stretch row supply_jitter. Tap 8 moves about 13.5 ps, and the shift grows along the line, so the cells' delay follows the supply (about 0.2% of the line delay a millivolt). Part of it is expected to come from vmid, which is half the supply and moves against a fixed vctrl in the bias generator's steered pair, and part from the starvers' own supply dependence. The two shares have not been separated by simulation.

Not fixed. The loop's own correction, which the bench leaves out, acts only below about 20 MHz. A replica-biased or regulated supply for the line would be the usual remedy, and the row stays listed in signoff/pending (supply_sensitivity).

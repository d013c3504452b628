# Fine code modelled as equal delay steps

The first model scaled the line delay by one equal step a fine code. The fine-step chains at tt (coarse 3, bands 8, 12 and 15, fine codes 0 to 63 at vmid) put the delay up to 1.8% off such a line at the ends of the code, about six codes, because the code sets the starver current and the delay goes as its inverse.

Fix: the model and benches/loop/blocks.py take the line's speed, one over its delay, as a straight line in the code through code 32. The same chains then depart from it by 0.5 to 1.0%. fine_step_pct is the slope of that line, and a departure above 3% stops the measurement.

# Whole-line check had no operating point at ff

With the resistor-referenced bias generator, the model bench's whole-line check (the line with its own bias generator at vmid) found no operating point at ff on coarse 3: gmin and source stepping failed and ngspice stopped with "Transient op failed, timestep too small". The bias generator alone converged in the DC sweep of vctrl.

Fix: benches/loop/blocks.py seeds the check's operating point with .nodeset on vbn and vbp at the values the DC sweep found at vmid for that coarse step. The check then ran at ff in 1.6 CPU-seconds.

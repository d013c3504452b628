# Line cells ran 3% fast on a shared bias generator

Sixteen three-cell chains on one bias generator switched together and kicked vbn and vbp, so the cells measured 3% faster than the whole line at tt (band 8 at vmid: 8 cells 842.5 ps against 869.8 ps for the line).

Fix: the chains in benches/loop/blocks.py take vbn and vbp from sources set to the bias generator's own operating point at each control voltage, and the whole line with its generator checks them. At tt, 8 cells now read 0.16 to 0.76% above the whole line on band 8 of every coarse step.

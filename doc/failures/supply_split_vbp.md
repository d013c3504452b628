# Supply bench split into two large opposite shares

The first split runs of the supply bench put the bias generator on a supply of its own and rippled either that supply or the other blocks'. They gave 18.3 ps with the ripple on the bias generator alone and 19.7 ps on the cells alone, against 1.1 ps for both. vbp is a gate drive below the supply, so in either split the whole ripple appeared across the pmos starvers' gate and source, a path that the real supply never has, and the two shares cancelled.

Fix: in the split runs the cells' vbp comes from a source that keeps the generator's vbp at its distance below the cells' own supply. The bias generator's share is then what its levels (vbn, vdd - vbp and vmid) do to the line, and the cells' share is their own supply dependence at fixed bias: 2.7 ps and 1.5 ps at tt against 1.1 ps for both (supply bench). The split runs drop the line's kicks on the generator's vbp, so each share also carries a fixed per-edge offset of a few tenths of a ps.

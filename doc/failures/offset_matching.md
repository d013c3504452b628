# Static phase error of 8.5 ps on the worst mismatch seed

The offset bench at ss put the worst of ten threshold-mismatch seeds at -8.46 ps, against the budget of 4 ps that the jitter budget needs once a part's own error is counted. The offset bench's deck was run at ss with the draws kept on one block at a time, over the ten seeds of draws.SEEDS, and gave the spread of e0 in the table below. The figures before the fix hold vctrl 2.5 mV above vmid, and those after it 51.6 mV above vmid, as the bench now does.

| Block with draws | Sigma before (ps) | Sigma after (ps) |
|---|---|---|
| first_edge_canceller | 0.96 | 0.27 |
| phase_detector | 3.07 | 0.84 |
| charge_pump | 2.14 | 0.89 |
| bias_generator | 0.12 | not run |

A 10 mV shift on single devices of the up flip-flop showed where the detector's spread came from. The reset pull-up of the set node (Nsr, 2 fins) and the q pull-down (Nqn, 2 fins) moved e0 by 0.7 and 0.8 ps per 10 mV, and the q pull-up and the clocked set device by 0.6 and 0.5 ps. The one-fin keeper that fights the reset (Nhn) moved it by 0.4 ps, which its 20 mV sigma makes as large a term as the others. In the canceller the 2-fin pull-up of the inverter that drives ref_pd and fb_pd was the largest term. In the pump the main and replica sources (four 128-fin devices in series, in weak inversion) and the offset of the steering buffer dominated. The buffer offset counts because each switched source node jumps between steer and vctrl at every pulse and shares its charge with vctrl.

Fix: the devices that time an edge were widened. In the detector flip-flop the set stack, the reset pull-up and the q stage have 8 fins, the arm pull-down 4 fins and the set keepers a length of 80 nm, the pump gate's pulse-timing pair and the up and dn inverters 6 fins, and the transfer gates to upb and dnb 3 fins, so that they keep pace with those inverters. The canceller's nand stack to ref_pd and fb_pd has 6 fins and the inverter pull-up 8 fins. In the pump the three rail-end devices of every source string have 384 fins and the drain-end device 128 fins, so the strings keep their mirror ratios and the switched nodes stay light. The steering buffer's pairs have 64 fins and its loads 32, and the switch drivers are doubled. The offset bench now gives a worst seed of -2.48 ps (spruce) at ss and +2.13 ps (hazel) at ff, with 0.02 ps at both corners without mismatch, and every seed reads inside the window. The wider canceller gates raise the input capacitance of tap 0 and tap 8 from 0.41 to 0.58 fF at tt, equal on the two inputs, and leave that of ref unchanged.

# Detector bench read a lost edge as a 52 ps pulse limit at ss

The first fb_pd edge of the detector bench came 25 ps after pd_reset_n rose. At ss the dn flip-flop had not armed yet and dropped it, so the width measure found a later dn pulse, and the bench reported a 52 ps pulse limit against 65 ps of overlap.

Fix: benches/loop/blocks.py releases pd_reset_n 550 ps before the first edge and checks that every pump pulse rises within 150 ps of its own input edge. At ss the limit on coarse 3, band 1 at vmid now reads 105 ps, 0.98 of T/8.

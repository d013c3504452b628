# Detector overlap of 53 ps at tt

The reset passed a reset-then-complement chain, and the reset pull-up fought the still-armed set stack of each flip-flop, so up and dn overlapped by 53 ps at tt against a budget of 60 ps at ss.

Fix: the arm nodes are cleared from the undelayed reset product, and the output stages from the delayed one. The overlap is 33.8 ps at tt, 45.3 ps at ss and 25.9 ps at ff in the detector bench.

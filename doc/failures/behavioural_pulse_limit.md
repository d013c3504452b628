# Behavioural pump pulse cut at 116 ps

The behavioural detector cut its pump pulses at 116 ps instead of 100 ps, because the gate delays along the cut-off chain added to the 100 ps delay.

Fix: the cut-off delay of the behavioural model is 85 ps, which gives a 101 ps pulse.

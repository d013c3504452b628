# Pulse width outside 20 to 35 ps at the corners (open)

The pulse generator's pulse is three gate delays wide. It is 25.8 ps at tt but 38.5 ps at ss and 17.9 ps at ff, a spread of 2.2 against the 1.75 that the 20 to 35 ps target allows. Rvt and slvt delay devices and 20 nm variants spread the same way.

Not fixed yet. The latch still toggles correctly with 17.9 ps pulses at ff and duty stays within 50 +-2% at every corner in the combiner bench.

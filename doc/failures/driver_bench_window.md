# Negative rise time in the output driver bench at ss

The rise-time measure of the output driver bench opened its window in the middle of an edge and returned a negative time at ss.

Fix: the window now opens after a falling edge.

# Behavioural loop deck took 67 s

Smooth tanh, min and max expressions in the behavioural sources cost about 7 us each per evaluation, and the deck ran for 67 s.

Fix: branching expressions that evaluate only the active term, and a linear copy for each tap. The deck now runs in 13 to 22 s.

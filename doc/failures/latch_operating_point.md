# Combiner benches diverged before the first time step at ff

The set-reset latch has two stable states, and at ff the solver diverged to NaN without a starting value for it.

Fix: the block benches give the latch a .nodeset (q low, qb high). The whole-loop deck starts from initial conditions (uic) with every node at 0 V, so the latch starts from a defined state there.

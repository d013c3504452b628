# Set-reset latch did not reset

q dipped to 0.23 V on a reset pulse and recovered, because the 1-fin qb pull-up could not raise qb within one 25 ps pulse while the q pull-up fought the reset.

Fix: a 2-fin qb pull-up and 5-fin set and reset pull-downs.

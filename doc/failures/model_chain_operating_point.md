# Line-cell operating point cost more than the edge

The operating point of 48 delay cells needed dynamic gmin stepping every time and took about 5 s of a 9 s run at tt, so the 44 line transients of a corner would not fit the model bench's budget.

Fix: the chains start with uic from their resting state with the input low (every cell's inner nodes set by .ic), and a missing inner node in a later cell now fails the run instead of starting at 0 V. Delays agree with the operating-point start within 0.4 ps.

# Delay-line bench lost its results between runs

ngspice vectors made by let vanish once a tran makes a new plot, so the delay-line bench printed nothing for all but the last band.

Fix: the bench keeps each result in a set variable between runs.

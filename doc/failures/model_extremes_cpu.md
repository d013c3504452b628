# Model bench over its CPU line at ff

The first drift measurements took the line curves of every band of each coarse step the search tries, at nine control voltages and all four supply and temperature extremes. At ff the search keeps coarse 1, 2 and 3 across 0.8 to 1.2 GHz, so the extremes cost 108 chain transients, and the model bench took 12.3 CPU-minutes against its line of 8.

Fix: benches/loop/blocks.py follows the logic's own search at each extreme (coarse trial on band 14 at vlow, binary search at vmid, window check at vhigh and vlow) on the corner's curves scaled by probes at vmid, and measures only the codes that search can visit there and every code it keeps at any extreme, at seven control voltages from 0.25 to 0.75 of the supply. It repeats the search on the measured curves until no further code is needed. A comparison within 0.5% of the period (1% on an estimate) is followed both ways. The extremes then took 128 CPU-seconds at ff instead of 417. The bias of each coarse step has its own DC deck, because one deck of all four coarse steps found no operating point at ff, 0.665 V and -40 °C.

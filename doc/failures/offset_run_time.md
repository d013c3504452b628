# Offset bench over its CPU budget

The first offset bench at ss took 56 CPU-seconds for one run of ten comparisons, and 38 CPU-seconds for one case of a sweep and a check run, so the nominal case and ten seeds came to about 420 s against a budget of 300 s. Each run spent 8 to 9 s on an operating point that needed about 2900 iterations, and the line's first edge after arm placed the first comparison 2 ns into the run.

Fix: the nominal circuit's operating point is found once and every run starts from it as .nodeset, which a seed's circuit then solves in under ten iterations. A short tap-0 pulse sets the canceller's enable, so the first comparison comes at 0.4 ns, and each cycle is read from 0.7 of a period before its tap-0 edge, so a run ends 0.3 of a period after its last edge. One case now takes 13 to 25 CPU-seconds, and the whole of benches/offset/offset.py 203 CPU-seconds at ss.

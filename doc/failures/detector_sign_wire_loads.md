# Sign sampler's flip point moved late with its data-path wire loads

The sign sampler's data path copies its clock chain gate for gate, so that the two delays track over corners and the sampler's setup time alone is left. When the data path's nets sgd2 and sgd3 got their 0.15 fF wire loads, the two paths carried the same loads up to their ends, and the flip point of late moved to +5.5, +8.5 and +4.5 ps at tt, ss and ff in the deck below, against +2.5, 0.0 and +2.5 ps in the detector deck of doc/failures/detector_sign_pulse.md before those loads. The copy had been 0.3 fF lighter, and that had hidden the master's setup time. The band search's fast-end check passes while late is in the minority, so with this offset a band whose tap 8 at vhigh was up to 8.5 ps late could pass and lock beyond the pump's compliance with tracking off.

Fix: the data path's three inner stages are widened on the edges that a rising qu drives (xsgd2 pull-up 1 to 3 fins, xsgd3 pull-down 2 to 4 fins, xsgd4 pull-up 3 to 6 fins), so that the data leads the clock by the setup time at every corner. xsgd1 keeps one fin, as xsgc1 does on qd, so qu and qd keep equal loads. Every net keeps its wire load.

The flip points below come from benches/blocks/sign_sampler_tb.sp, run with scripts/ngrun at each corner (the detector on the bias generator at vdd/2, coarse 3 band 8, offsets in 1 ps steps from -8 to +17 ps, schematic), and from the model bench's detector measurement in signoff sim of this branch (model, the 1.2 and 0.8 GHz codes at vmid, offsets of 0, 1, 4, 8 and 10 ps and up each way). Positive means tap 8 late, and late reads 1 above the flip point.

| Run | tt | ss | ff |
|---|---:|---:|---:|
| sign_sampler_tb, rising sweep, equal stages | +5.5 ps | +8.5 ps | +4.5 ps |
| sign_sampler_tb, rising sweep, widened data path | +0.5 ps | +0.5 ps | +0.5 ps |
| sign_sampler_tb, falling sweep, widened data path | -0.5 ps | -1.5 ps | +0.5 ps |
| model bench, both codes, widened data path | 0.0 ps | -2.5 ps | 0.0 ps |

The sampler's output keeper holds its last reading, so a sweep toward negative offsets, in which every comparison follows one read 1, flips further out than a rising one. The model bench's negative sweep runs that way, which gives its -2.5 ps at ss (late read 1 at -1 ps and 0 at -4 ps), in line with the -1.5 ps of the falling sweep. The rising sweep took 59 to 69 CPU-seconds a corner and both sweeps 93 to 124. A search trial clears the sampler before its first comparison, and its later comparisons see the same error, so the rising flip point is the one the fast-end check meets.

# Seed line runs missed their target on a slope taken at vmid

The first mismatch bench that set each seed to its own T + e0 began the nominal single-edge curve at vmid and vmid + 15 mV, and took the ratio of running to single-edge delay from a straight line through those two points. The curve flattens towards the lock point (-0.98 ps/mV at 0.34 V, about -0.5 ps/mV at 0.41 V), so at ss the first 14-edge run of the seeds missed by up to +12.3 ps (maple), and two seeds in each of two runs needed three.

Fix: the nominal single edge is also run at the nominal lock point and 40 mV above it, so the ratio and the slope there are measured. A seed's first guess reads its single edge at the lock point as a control-voltage shift on that curve, and a second single edge at the guess gives the seed's own slope. In two runs of the mismatch bench at ss, wire_scale 1, nine of the ten seeds landed within 2 ps of their target on the first run. Spruce reaches its target only at 0.49 to 0.53 V, far above vhigh, where the curve is nearly flat, and took three and four runs. At wire_scale 2 its line saturated at 833.4 ps (0.61 V) against a target of 830.3 ps and the bench stopped. A seed's nearest run is now taken when it lies within 4 ps of the target, and its edges are scaled over the rest, which moved dj by 0.13 ps at most over 5 to 13 ps on the runs of four seeds.

The same run showed that the canceller's flip-flops and the latch can stall a seed's operating point at "trouble with node ref" (hazel at ss, twice). Every seed run now starts from a .nodeset of the nominal circuit.

# Sign sampler read late = 0 for ref_pd leading by up to 9 ps

The late sampler's setup time shifted its decision by 9 ps.

Fix: the sampler's clock path is two inverters longer and its data node carries 0.1 fF. late now flips within 2 ps of zero offset at tt.

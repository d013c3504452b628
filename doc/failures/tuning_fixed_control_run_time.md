# Fixed-control figures took 476 CPU-seconds

The first drift, supply and fine-code runs of the tuning bench simulated every fine code of every coarse step as its own transient at a 1 ps step limit, 256 transients, and the bench took 476 CPU-seconds at tt against its line of 120. At 4 ps neighbouring fine codes scattered by 0.3% of the delay, as much as a step. Every operating point of the bias generator at a fine code other than that of its nodeset also fell back on gmin stepping.

Fix: copies of the cell chain that differ only in supply or fine code now share one transient, so they share its time steps and their differences need no fine step limit: the supply sensitivity comes from one transient with both supplies, and the fine code from one with codes 0, 32 and 63. Every code's replica starver current comes from an operating point of the bias generator alone, and the simulated delays map current to delay for the codes between. The time step limit of the curves is 1/110 of the arrival plus 2 ps (was 1/150), which moved no row figure by more than 0.3%, and the whole-line check runs at the two ends of the range (coarse 0 band 0, coarse 3 band 15). The bench took 89 to 120 CPU-seconds a run at tt, ss and ff (wire_scale 1 and 2) in one set of runs, and 89 to 172 in the last set, with other jobs sharing the machine, so it is not yet held inside 120.

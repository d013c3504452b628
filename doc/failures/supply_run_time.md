# Supply bench over its 2-minute line

The supply bench took 176.0 CPU-s at tt in the `.ci/run` of f3768ad against the 120 CPU-s line of Halm architecture, section 6. It runs two single edges to find the control voltage, then four line runs at a 4 ps largest step: one without ripple, which is the reference, one with 7 mV of ripple on every block, and the two split runs with the ripple on the bias generator alone and on the cells alone. Each line run carries the line, the combiner, the canceller, the tap-0 load and the driver into 20 fF, since every one of them loads a tap or makes the clk_out edge that the figure reads. The CPU of the CI run by part was 12.6 s for the single edges, 45.0 s without ripple, 42.2 s with ripple and 76.0 s for the split runs.

## 1. Change

Every line run now has three settling edges before the measured ripple period instead of four. At tt the line holds its delay within 0.02 ps from its fourth edge (834.33 ps, against 834.31 to 834.34 ps over the edges after it), and each shift is read against the same edge of the run without ripple, which settles alike. One of 16 edges is saved in each of the four runs, about 6% of the bench.

## 2. Figures

The table below compares the figures and CPU time of the CI run, of `signoff sim supply --corner tt` of bbc73e2 on this machine, and of the same command after the change (of 9cdedf8). The machine was shared with other benches during both local runs, at a load of 6 to 8 on 8 cores.

| Figure | CI of f3768ad | bbc73e2, local | After |
|---|---|---|---|
| sij_pp_ps | 5.209 | 5.209 | 5.209 |
| sij_bias_pp_ps | 2.794 | 2.794 | 2.794 |
| sij_cells_pp_ps | 3.279 | 3.279 | 3.279 |
| Single edges (CPU-s) | 12.6 | 11.3 | 11.4 |
| Run without ripple (CPU-s) | 45.0 | 37.5 | 35.7 |
| Run with ripple (CPU-s) | 42.2 | 37.9 | 31.7 |
| Split runs (CPU-s) | 76.0 | 72.4 | 71.2 |
| cpu_s | 176.0 | 159.4 | 150.3 |

## 3. Not met

The bench stays above its line. One ripple period at 100 MHz is 12 reference periods at 1.2 GHz, so each of the four line runs needs 15 edges of the whole top at 200 steps a period, about 35 CPU-s each. The split runs alone take 71 CPU-s and give the shares of the bias generator and of the cells asked for by the design review (R21). Their sum is not the whole figure, because each split carries a fixed offset from its vbp source, so neither can be derived from the other runs. The line would need one of the three ripple runs dropped from CI, which was not done.

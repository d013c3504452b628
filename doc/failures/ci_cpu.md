# CI over its 200 CPU-minutes

The `.ci/run` of 5345f35 took 171.1 CPU-minutes. The period steps of the loop bench, the offset bench at ff beside ss with each seed's window read at its own settled error, the mismatch bench with every top load, each seed's own settled error and the detector and pump in two of its cases, and the kick run of the noise bench widened by the resized line raised that. The benches of the `.ci/run` of 96020aa took about 150 CPU-minutes without the three loop runs at wire_scale 1 (which stopped at once, doc/failures/loop_shared_params.md), the gate bench at ff and the noise bench, which failed; with those at the cost of their earlier runs, an estimate, the run came to some 248 CPU-minutes.

Changes made, each with what it saved in CPU time as measured or as its bench prints it:

| Change | Saving |
|---|---|
| The loop and model benches of a corner share one set of block measurements (blocks.shared_params) | 4 to 12 CPU-minutes a corner, the loop bench's measurements in the runs before |
| The line cells are measured at a 5 ps largest step, where 10 ps stalled in 21 and 47 of 36 runs at tt and ff | line cells 345 to 148 CPU-s at tt and 577 to about 300 at ff, 113 to 209 at ss |
| Each seed's detector edges in the offset bench run in make window-sigma alone | offset bench 500 and 663 CPU-s at ss and ff in the CI run of 96020aa, 290 and 346 in that of 6dd7a91 |
| The loop runs at ff start at 2 ps, where 3 ps stalled in every run | 235 to 248 CPU-s a doubled-load run at ff |

Running four benches at a time in place of eight (`signoff run -j 4`) did not lower the CPU time: the model bench took 520, 521 and 729 CPU-s at tt, ss and ff with four (6dd7a91) against 431, 435 and 631 with eight (96020aa), so CI runs them eight at a time again.

The benches of the `.ci/run` of 6dd7a91 took 183 CPU-minutes without the loop run at ff (which stalled) and without the canceller and pump decks, the planted faults, the tests and the builds. The `.ci/run` of 1c40b64, with both loop runs at ff on Gear's rule (1148 CPU-s for the closed-loop run at wire_scale 1, against 948 on the trapezoidal rule before), took 228.4 CPU-minutes in 2431 s, its benches 218.4. No check was dropped to meet the budget, and the budget is not met (signoff/pending, ci_cpu). CPU times of unchanged benches moved by up to 50% between the CI runs of this tree (the model bench at tt took 431, 520 and 646 CPU-s in three of them).

## Over 150 CPU-minutes

The budget became 150 CPU-minutes so that a 2-core machine finishes within the 120 minutes at which CI stops. The `.ci/run` of 70d0910 on a clean clone took 254.3 CPU-minutes in 2986 s on 8 cores, its bench runs 237.7 by their own cpu_s lines. It rose from 228.4 because the loop bench now makes its own block measurements (202 to 359 CPU-s a corner), the settled test runs the loop until the second period step has settled, the gate bench awaits the relock through the window check at ss (about 790 CPU-s) and its driver_enable fault runs at every corner, and the charge sweep runs twice at ff from a power-up. The cuts made in the mismatch, supply, noise and tuning benches saved 5 to 35% of their own time (doc/failures/preset_bench_cpu.md), the gate bench's start from the preset code and its earlier enable about 45 CPU-s at tt (doc/failures/gate_cpu.md). The per-bench lines of Halm architecture, section 6 are missed by every bench but the decks, the logic bench and the flow. The budget is not met, and the two-core rehearsal was not run (signoff/pending, ci_cpu and two_core).

## On two cores

Each bench was then trimmed where its time went without moving a figure past its accuracy: the loop bench's register writes, five-point line grid, started lines and held start at doubled loads (loop_cpu.md), the model bench's halted chain runs and single power-ups at ff (model_bench_cpu.md), the gate bench's shorter open end and its 3 ps start at tt (gate_cpu.md), the mismatch bench's preset idle band plates and the offset bench's two-step window sweep (mismatch_offset_cpu.md), and the tuning, supply and noise benches' shorter transients and operating points (line_tuning_run_time.md, supply_run_time.md, noise_run_time.md). The `.ci/run` of 8e83406 on a clean clone, pinned to two cores, took 219.9 CPU-minutes in 6797 s, its bench runs 218.3, against 283.9 CPU-minutes for the `.ci/run` of f3768ad on 8 cores. It ends inside the 120 minutes at which CI stops, but the budget of 150 CPU-minutes and 100 minutes is not met (signoff/pending, ci_cpu and two_core). What remains is mostly simulated time that a row needs: the transistor loop runs up to the settled second period step, and the gate bench's relock at ss through the logic's own 35 cycles.

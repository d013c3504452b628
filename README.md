# Halm

Halm is a delay-locked clock multiplier for the sampling clock of a high-speed ADC on ASAP7. It takes a 0.8 to 1.2 GHz reference and delivers four times that, 3.2 to 4.8 GHz, into a 20 fF sampler, from 0.7 V ±5% over -40 to 105 °C. A delay line of eight current-starved cells is locked to one reference period, and the eight tap edges are combined into the output, so jitter does not accumulate from one reference edge to the next.

The technique is the first-edge canceller. After every start the first reference edge is dropped, so tap 8 of edge k is compared with tap 0 of edge k+1. The band logic keeps each band inside 0.5T < Tmin < T < Tmax < 1.5T, so neither harmonic nor stuck lock can occur.

This is a pre-layout design on the kit's predictive models. Every analog block is a hand-written SPICE subcircuit in spice/, the control logic is SystemVerilog in rtl/, and the loop model is C++ in model/.

## 1. Block diagram

The reference path, the loop, the output path and the logic are shown below.

```
 ref_pad -50R-> reference_receiver -ref-+--> tspc_divider --clk_logic--> halm_logic (rtl/)
                                        +--> activity_detector --ref_lost--> logic reset, canceller, detector, output_driver
                                        v
                              first_edge_canceller <-- arm, ref_lost
                                        | line_in
   delay_line: dummy cell -tap0- 8 cells -tap1..tap8- dummy load cell     (band[3:0], vbn, vbp)
        coarse[1:0], fine[5:0] -> bias_generator (line and pump current, k·vdd/R, four coarse and 64 fine steps)
        tap0, tap8 -> first_edge_canceller -> ref_pd, fb_pd (identical gates and loads)
        ref_pd, fb_pd -> phase_detector -up, dn (cut off T/8 after they rise)-> charge_pump -> vctrl
        vctrl -> loop_capacitor (switched by band[3:0]), bias_generator -> vbn, vbp, pump bias, vmid, vlow, vhigh, vqlow, vqhigh
        vctrl, vqlow, vqhigh -> drift_monitor -> drift_low, drift_high -> halm_logic
        tap1..tap8 -> edge_combiner (8 pulse_generator, set_reset_latch) -> output_driver -> clk_out, 20 fF
```

The leaf blocks, one file each, are listed in the next table.

| Block | Topology |
|---|---|
| reference_receiver | Two-inverter chain, 0.35 fF input |
| first_edge_canceller | Falling-edge flip-flops opening the line gate, then the detector gates |
| delay_cell | Two current-starved inverters with bottom-plate switched shunt bands, idle-plate keepers and a full-swing tap buffer |
| bias_generator | Amplifier holding a resistor at a supply fraction k·vdd (reference current k·vdd/R), fine code as switched conductances into k with a split 3.5 pF ramp capacitor, steered pair centred on vmid over a coarse-switched mirror master, 1 kΩ level ladder with vqlow and vqhigh, mirrored to the line and the pump |
| phase_detector | Tri-state detector with a reset-delay cell, a pulse limit made of one delay cell, a starved window stage, sign and window samplers |
| charge_pump | Current steering with a replica branch, weak-inversion source and sink strings, error amplifier with rail-to-rail trim |
| loop_capacitor | 370 fF plus 40, 80, 160 and 320 fF switched by band[3:0] |
| pulse_generator | AND of the tap and its delayed inverse |
| set_reset_latch | Cross-coupled inverters with four set and four reset pull-downs |
| output_driver | Two falling-q flip-flops on the enable, AND gate, tapered buffer |
| activity_detector | Edge-discharged ramp recharged by a mirrored current |
| tspc_divider | Input buffer and two true single-phase-clock divide-by-2 stages |
| drift_monitor | Two self-biased comparators (nmos pair, pmos mirror) with switched mirror hysteresis, against vqlow and vqhigh |

The levels delay_line, edge_combiner and halm_top only instantiate leaves and carry their wire loads.

## 2. Operation

The logic runs on clk_logic, the reference divided by four. After reset release it idles, with vctrl held at vmid, until the enable bit is written. It then keeps the fastest coarse step whose band 14 at vlow reads late, binary-searches the sixteen bands at vmid, and checks the chosen band at vhigh (tap 8 must be early) and at vlow (tap 8 must be late). A trial takes 11 logic cycles and votes on four fresh late samples. In the closed loop vctrl is preset to vmid, the canceller is re-armed and pump_en rises. Lock is declared after the lock count of consecutive window-high cycles, and out_en then rises. A 256-cycle time-out retries the search once and then sets cal_fail. Four window-low cycles in lock restart the search. On every stop out_en falls first, and arm, band and coarse hold two more cycles so the output driver has closed. ref_lost resets the sequencer at once, with clk_logic stopped, and its release passes a two-flip-flop synchroniser.

In lock, with the tracking bit set, the drift monitor's flags pass two-flip-flop synchronisers, and 8 consecutive logic cycles of drift_high raise the fine code by one (more current, a faster line) and of drift_low lower it. The tracker then waits 32 logic cycles before it counts again. A step asked for beyond code 0 or 63 is refused and sets track_limit. The bias generator turns each step into a ramp with a time constant of 128 to 479 ns over corners and coarse steps (bias_fine_tb with scripts/ngrun on 2026-12-21, schematic), so the loop follows it with a small phase excursion and out_en stays high. The tracked fine code is kept through a loss of lock and a lost reference, so a search after tracking runs on a settled line. It returns to 32 on rst_n, and once the loop has opened with the enable bit clear, so a new enable starts from the middle code.

The registers are listed in the next table. They are written on the rising edge of clk_logic and are reset by rst_n only.

| Address | Name | Bits |
|---|---|---|
| 0 | control | [0] enable, [1] override (the code register, window-checked), [2] bypass (the code register with no search or check, for characterisation), [3] tracking (reset value 1) |
| 1 | code | [3:0] band, [5:4] coarse |
| 2 | lock | [4:0] lock count, reset value 16, values below 4 act as 4 |
| 3 | status, read only | [0] lock, [1] cal_fail, [2] searching, [3] ref_lost seen, [4] track_limit (both sticky, a write of 1 clears each) |
| 4 | chosen, read only | [3:0] band, [5:4] coarse |
| 5 | fine, read only | [5:0] fine code, kept through a loss, 32 after reset and after the loop opens with enable clear |

## 3. Results

Every figure below names the bench that made it and comes from one of three sources: the schematic (hand-written netlists with estimated wire loads, simulated in ngspice on the kit's BSIM-CMG models), the schematic with every wire load doubled (wire_scale 2), or the C++ loop model fitted to block benches at the same corner. No figure comes from an extracted layout, because no analog block is drawn.

### 3.1 Transistor loop

The loop bench (`loop`) runs the whole transistor top with the logic in Icarus through d_cosim, at a 1.2 GHz reference. After reset release the bench writes the code, then enable with search bypass, then a lock count of 4, which lands during the entry before the count is read, and the logic presets vmid, arms, raises pump_en, counts window and raises out_en on transistors. The code is the one whose first error at vmid is nearest +30 ps on the running line: the bench runs the whole line of the code its block curves pick at one edge a period, scales that coarse step's curves to it and picks again. The chosen code's curve then takes the running line's delay at vmid and at the two grid points past vmid on the side where the loop heads, and the excess of its first edges after arm. All three lines start as the loop run starts them, at times the bench predicts from the logic's timing and checks against the run afterwards, running the line again if they differ by more than 0.1 ns. Ten reference periods after out_en the reference period lengthens by 12 ps, and 30 periods later it returns; ngspice stops at out_en and alters the reference source there, so the steps follow the transistors' own out_en. The run ends once step 2 has settled. Before the transistor run the bench runs the model's own period steps on the chosen code and ends the run after the comparisons that a 12 ps step needs to fall under 0.2 ps at the model's decay divided by 1.15 (43, 82 and 28 periods after the return at tt, ss and ff). The model runs the same periods from the transistors' vctrl at the first comparison. The loop and model benches share nothing: the loop bench measures, at its corner's own condition, the ladder levels and line curves on five control voltages (0.344, 0.43, 0.50, 0.57 and 0.645 of the supply), then the pump, loop capacitance, bias lag, activity time-out, canceller, the detector on the chosen code, the fine step and ramp, the drift monitor and the charge per comparison, and reads no file that another bench wrote (doc/failures/loop_own_measurements.md).

Each part of the run (the acquisition and the two period steps) is fitted with e_k = offset + first·(1 − a)^k over all its comparisons. A part has settled when first·(1 − a)^(n − 1), what remains of its decay at its last comparison, is under 0.2 ps. static_phase_ps is the largest magnitude of the three fitted offsets (settled_acquisition_ps, settled_step1_ps and settled_step2_ps in the loop log) and of the last reading, and it is given only once step 2 has settled. The lock verdict applies the same test to step 2. The runs at wire_scale 2 measure only the cell curves from vlow to vhigh, choose the code the same way, hold vctrl with a bench switch until pump_en where that code's curve scaled to the running line gives T, and give the static phase error alone. They fit their one part from its largest error, because the first comparisons swing with the line's start after arm and the bias lag. Every run uses a 3 ps largest step, 2 ps on Gear's rule at ff, where 3 ps stalled in every run (doc/failures/loop_step_size.md). The figures below are from the `.ci/run` of commit 8e83406 on two cores, on the schematic and, in the wire 2 columns, on the schematic with every wire load doubled.

| Figure | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 | Limit |
|---|---|---|---|---|---|---|---|
| Coarse step, band | 3, 9 | 3, 3 | 2, 13 | 3, 9 | 3, 3 | 2, 13 | |
| locked | 1 | 1 | 1 | | | | 1 |
| static_phase_ps, tap8(k) - tap0(k+1) | 1.46 | 2.69 | 0.94 | 1.40 | 0.35 | 0.53 | at most 10 |
| Fitted offset, acquisition, step 1 and step 2 (ps) | +0.15, +1.46, +0.82 | +0.60, +2.69, +0.09 | -0.49, +0.30, +0.49 | -1.40 | -0.35 | -0.43 | |
| Decay left at the last comparison, acquisition, step 1 and step 2 (ps) | 0.18, 0.98, 0.03 | 0.75, 4.11, 0.07 | 0.37, 0.04, 0.06 | 0.000 | 0.011 | 0.000 | under 0.2 |
| First error (wire 1 at the vmid preset, wire 2 at the held start where the curve gives T) | +31.3 ps | +47.0 ps | +10.0 ps | -3.6 ps | +7.1 ps | -16.4 ps | |
| Logic cycles from pump_en to out_en | 9 | 11 | 6 | | | | |
| Periods after the period is restored | 43 | 82 | 28 | | | | |
| power_mw in lock | 4.18 | 3.01 | 4.83 | | | | at most 20 (tt) |
| duty_pct | 50.7 | 49.6 | 51.1 | | | | 48 to 52 (stretch) |
| vctrl in lock | 0.373 V | 0.380 V | 0.377 V | | | | vlow to vhigh |
| step_error_pct, worst of the acquisition and the two steps | 9.81 | 5.76 | 16.73 | | | | at most 20 |
| gain_error_pct, worst of the two steps | 36.54 | 17.13 | 9.66 | | | | at most 20 |
| Fitted decay a, step 1 and step 2, transistors | 0.077, 0.115 | 0.035, 0.047 | 0.172, 0.189 | | | | |
| Fitted decay a, step 1 and step 2, model | 0.105, 0.107 | 0.040, 0.055 | 0.167, 0.171 | | | | |
| Charge per comparison at +12 and -12 ps, measured (DC estimate), fC | +0.690 (+0.618), -0.679 (-0.615) | +0.523 (+0.449), -0.478 (-0.445) | +0.679 (+0.641), -0.723 (-0.639) | | | | |
| model_offset_ps, model's first error less the transistors' | -0.28 | -0.37 | -0.94 | | | | |
| CPU time of the closed-loop run / whole bench (s) | 827 / 1170 | 1087 / 1426 | 908 / 1461 | 333 / 480 | 316 / 440 | 447 / 593 | |

Step 1 had not settled at tt and ss (0.98 and 4.11 ps of its decay left), nor had the acquisition at ss and ff, so the static phase error at tt and ss is step 1's offset from the fit alone. At ff it is the last reading. Step 2 settled at every corner. The doubled-load runs hold vctrl with a bench switch at their start until pump_en. Before, vctrl drifted 6 to 12 mV before pump_en, and at ss the run swung to -2.5 ps and had not settled after 40 periods, so it gave no static phase error. Held, it starts 7.1 ps off and settles to -0.35 ps with 0.011 ps of its decay left, and static_phase_wire2 has a value at every corner (doc/failures/loop_cpu.md).

The eight output intervals in lock are 105.5, 103.7, 105.1, 103.1, 105.7, 103.8, 106.1 and 100.4 ps at tt, 103.1, 105.9, 102.8, 105.7, 103.4, 106.1, 104.3 and 102.1 ps at ss, and 106.8, 103.0, 106.0, 101.9, 106.9, 103.1, 106.4 and 99.2 ps at ff. The alternation of 2 to 5 ps is the latch's rise and fall delay difference, which also sets the duty cycle. The eighth interval is 2.7 to 4.0 ps shorter than the other even intervals at every corner. The canceller's gates on tap 0 and tap 8 and the kicks of the detector and pump on vbn and vbp cause it, and the mismatch bench now carries all of them (doc/failures/mismatch_tap_loads.md).

The model's detector and pump use the charge that one comparison puts on the loop capacitor, measured in a transient by the loop and model benches (benches/loop/pump_charge.py, lines "charge:" in both logs), with the DC estimate of the pump currents times the pulse widths printed beside it. At ±12 ps the measured charge lies 6 to 17% above the DC estimate. The model agrees with the transistors within 20% comparison by comparison at every corner (row model_agreement). Its fitted loop gain meets the 20% of row model_gain at ss (17.13%) and ff (9.66%), and misses it at tt with 36.54% (35.46% in the `.ci/run` of f3768ad, where the lock-side lines started from their DC point and the curve was scaled by the started line's ratio), against 20.97% on the DC currents in the `.ci/run` of commit 1c40b64. On transistors the step that raises vctrl decays faster than the one that lowers it (0.115 against 0.077 at tt), while the model's two steps decay alike (0.107 and 0.105). At tt the measured charge lies alike above the DC estimate on both sides (12 and 10% at ±12 ps), so the difference does not come from the pump's charge. doc/failures/model_gain.md gives the eight recorded attempts, and doc/failures/model_agreement.md those on the acquisition.

The lock transient of the tt run is shown below with the model on the same steps (made by `make plots` from the bench's errors.txt in the `.ci/run` of commit 70d0910, schematic). vctrl is sampled at each tap-0 edge.

![Lock transient at tt](doc/plots/lock_transient.png)

### 3.2 Tuning range

The tuning bench (`tuning`) measures one delay cell between a driving and a load cell on the bias generator, for every coarse step and band at vlow, vmid, vhigh and both rails, and checks the whole line on one band a coarse step. Each transient stops at the first time point past the tap it measures, so its points up to there are those of a full run, and the drift, supply and fine-code parts run at wire_scale 1 alone, because no row reads them with doubled loads (doc/failures/line_tuning_run_time.md). The figures below are from the tuning bench in the `.ci/run` of commit 8e83406 on two cores (schematic, wire_scale 1 and 2), with the tap buffers widened for matching (section 3.4). They equal those of the `.ci/run` of commit 1c40b64 to the last digit printed, and only the CPU time moved.

| Figure | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 | Limit |
|---|---|---|---|---|---|---|---|
| fout_low_ghz, 4/Tmax of the slowest code at vlow | 1.485 | 1.058 | 2.231 | 1.485 | 1.058 | 2.231 | at most 3.2 |
| fout_high_ghz, 4/Tmin of the fastest code at vhigh | 10.01 | 6.45 | 15.98 | 9.964 | 6.403 | 15.83 | at least 4.8 |
| overlap_min_pct, adjacent bands at vlow and vhigh | 15.77 | 7.90 | 21.55 | 16.24 | 7.94 | 21.49 | at least 5 |
| window_ratio_max, D(vss)/D(vdd) of any band | 1.373 | 1.303 | 1.456 | 1.373 | 1.305 | 1.456 | at most 1.5 |
| Least overlap of adjacent coarse steps (%) | 138.2 | 143.6 | 131.9 | 136.9 | 142.0 | 129.2 | |
| Least delay span of a coarse step over its bands | 3.29 | 3.21 | 3.24 | 3.29 | 3.19 | 3.22 | |
| Whole line against 8 cells, largest difference (%) | 1.51 | 1.01 | 2.30 | 1.51 | 1.02 | 1.92 | |
| CPU time (s) | 94 | 102 | 97 | 85 | 84 | 64 | |

Doubling every wire load moves the range ends by less than 1% and the band overlap by at most 0.5 points, because the wire loads are under 1% of a cell node. With the reference at k·vdd/R the corner spread of the delay is that of R·C, so the ss overlap of 7.90% lies under the 12% design target and the ff window ratio of 1.456 over the 1.40 target, both inside their rows (doc/failures/bias_window_overlap_corners.md).

![Tuning curves](doc/plots/tuning_curves.png)

### 3.3 Loop model and logic

The model bench (`model`) measures the blocks at the run's corner for itself (line delay of every code on a grid of control voltages, pump currents, loop capacitance, bias lag, detector overlap, pulse limit, window and late offset, activity time-out, the tap-0 edges the canceller drops after arm, and the charge per comparison) and runs the C++ model with the Verilated logic over a 64-point start grid at 0.8, 1.0 and 1.2 GHz. It then runs the reference-loss cases of section 3.7, the restart cases below and the drift runs of section 3.11 on the model. The line cells are measured at a 5 ps largest step, because at 10 ps ngspice stalled in 21 and 47 of the 36 cell runs at tt and ff and each stall cost more than a 5 ps run. The figures below are from the `.ci/run` of commit 8e83406 on two cores (model, fitted to the block measurements of the same run). Each cell transient stops once every measured cell has switched, and at ff the cells run at 2.5 ps, because 5 ps stalled in 11 of 36 runs and the curves before mixed points of both steps, which differ by up to 2.5% (doc/failures/model_bench_cpu.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| false_locks over the grid | 0 | 0 | 0 | 0 |
| grid_points, least of the three frequencies | 64 | 64 | 64 | at least 64 |
| lock_time_us, worst from reset release to out_en | 0.529 | 0.529 | 0.624 | at most 1.5 |
| bandwidth_mhz, worst code and frequency | 22.4 | 13.5 | 32.8 | at most 40 |
| Loop gain a, least and largest over codes and frequencies | 0.032 to 0.117 | 0.040 to 0.074 | 0.024 to 0.172 | |
| Sign sampler's flip point (late_offset_ps), tap 8 late positive | 0.0 ps | -2.5 ps | 0.0 ps | |
| Window edges at vmid, 1.2 and 0.8 GHz codes | ±14.5 and ±19.5 ps | ±14.5 and ±22.0 ps | ±12.5 and ±24.5 ps | |
| loss_hold_periods, worst of the loss cases | 1.00 | 1.00 | 1.00 | at most 16 |
| loss_min_pulse_pct, worst of the loss cases | 45.81 | 47.87 | 45.50 | at least 40 |
| restart_out_en_falls, worst restart case | 0 | 0 | 0 | 0 |
| restart_relock_us, worst restart case | 0.515 | 0.520 | 0.630 | at most 1.5 |
| restart_cal_fail, restart cases | 0 | 0 | 0 | 0 |
| Canceller's dropped tap-0 edges after arm (tap0_dropped, transistors) | 1 | 1 | 1 | |
| CPU time, block measurements and drift runs included (s) | 445 | 445 | 779 | |

The model interpolates every curve between its grid points with a monotone cubic. The largest loop gain, 0.172 at ff, lies above the 0.15 of the gain budget and gives 32.8 MHz against the 40 MHz limit: on the new bias the line's control gain at ff is 1.4 to 1.5 times steeper while the pump current is 0.88 times (doc/failures/bias_loop_gain_ff.md). The least, 0.032 at tt and 0.036 at ff, is that of codes whose lock point lies near vhigh, where the line's delay curve flattens, below the 0.04 of the budget. The sign sampler's data path copies its clock chain, and its inner stages were widened on the edges that a rising qu drives, so that with the wire loads of its own nets late flips within 1 ps of zero on a rising sweep at every corner (sign_sampler_tb, doc/failures/detector_sign_wire_loads.md). The model bench's measurement sweeps toward negative offsets after readings of 1, which the sampler's keeper holds, and so reads -2.5 ps at ss (signoff/pending, sign_sampler). The window tracks T, and its budget is a share of T, which the offset bench checks at ss and ff (section 3.4, doc/failures/window_share.md).

The 64 points at each frequency are every combination of four start voltages of vctrl (0, vdd/3, 2vdd/3 and vdd), the four phases of the divider against the reference, and four starts: a search with the bias lag settled, a search with the lag at the far rail, an override at the code the search would choose, and an override whose window excludes T, which must end in cal_fail. The transistor loop simulates about 0.13 to 0.18 reference cycles a CPU-second at its 2 and 3 ps steps and the model 1.5 to 2.1 million (model_cycles_per_cpu_s), so the model runs some ten million times faster.

The restart cases lock at the corner's own condition, slow the line at a fixed control voltage by 1% of its delay a microsecond until the tracker has carried the fine code to 60 or more, hold it there for 2 µs, and then stop the reference for 20 ns or hold window low until lock is lost. They run at 0.8, 1.0 and 1.2 GHz and watch out_en for 4 µs after the relock. The tracked code is kept through both, so the search after the restart runs on a settled line (doc/failures/tracker_fine_restart.md). The model bench at ff took 952 CPU-s, 308 of them in the charge sweep, whose operating point failed on all three coarse steps it measures there and which powered up again with vctrl held for each (signoff/pending, charge_sweep).

The logic bench (`logic`) closes the Verilated logic around the model with the tt parameters in benches/logic/params_tt.txt, which `make logic-params` generates from the model bench's measurement step. It runs 24 cases and reports no failure: lock at 0.8, 1.0 and 1.2 GHz, no code can reach T (cal_fail, out_en low), window never rises (one retry, then cal_fail), consecutive trials of opposite sign, reference loss with the clock stopped and return at a new phase, an overridden band that fails the window check, a window check that moves one band, a gap between two bands (cal_fail), bypass, loss of lock and relock, stop sequencing (out_en falls first, arm and the code hold two cycles, also checked in every other case), a short ref_lost that restarts the search, T within 2 ps of D(c, 15, vlow) with a late sampler that reads each way (36 runs lock, none ends in cal_fail), and nine tracking cases (steps up and down, holding at each end with track_limit set and cleared, no step while drift_low and drift_high alternate faster than the count, no step during the search or before lock, tracking disabled by its bit, the fine code kept through a loss of lock and through a lost reference (fine_kept), the code back at 32 with enable clear and a relock there (fine_new_enable), out_en and the loss count kept through steps at 0.8, 1.0 and 1.2 GHz). The Icarus reset test reports no unknown output over about 5,000 cycles, including ref_lost rising while clk_logic is stopped. Verilator lint is clean, and Yosys maps the logic with no latch.

### 3.4 Jitter, mismatch and supply

The mismatch bench (`mismatch`) runs the delay line with its bias generator, the edge combiner and the output driver into the 20 fF sampler at ss, once with no mismatch and once for each of ten named seeds, with the canceller on tap 0 and tap 8 driving line_in from the reference and every wire load of halm_top. Every transistor of those blocks carries its own threshold offset (delvtrand, Gaussian, 20 mV over the square root of its fin count), written by the same module as the offset bench's, so a seed draws the same offsets in both. Each seed's settled phase error e0 comes first, from the offset bench's circuit with that seed's canceller, detector and pump, and vctrl is then set by search on the running line at 1.2 GHz, on the loop bench's code, until tap 8 lies within 2 ps of T + e0 after tap 0. The detector and pump, which kick vbn and vbp at each comparison, run on the nominal line and on the worst seed, and the slot pattern they add on the nominal line is added to the other seeds. dj_pp_ps is the peak-to-peak time-interval error of clk_out's rising edges over four reference periods against a grid of exactly T/8, worst seed, so a part's own static phase error is counted in its jitter. The offset bench (`offset`) runs the canceller, detector, pump with its bias generator and the loop capacitor at ss and ff over the same ten seeds, finds the tap-8 offset e0 at which the pump's net charge a cycle is zero, and reads the window sampler at least 2 ps either side of it (row lock_detect_seeds). It finds its own control voltage, at which one edge through the nominal line takes T, on the 1.2 GHz code and on the code the search picks at 0.8 GHz, and sweeps the nominal detector on both. The window's budget is a share of T: each edge at least three sigma of the seeds' flip points plus the worst seed's |e0| plus 2 ps, and at most 2% of T (doc/failures/window_share.md). In CI the offset bench does not sweep each seed's detector edges, so the sigma is that of `make window-sigma` on commit dc5905a, which runs them and prints their spread. The noise bench (`noise`) and the supply bench (`supply`) run at tt. The mismatch, offset, supply, noise and tuning benches were trimmed for CPU time (doc/failures/preset_bench_cpu.md, mismatch_offset_cpu.md, supply_run_time.md, noise_run_time.md). The band capacitors that the band leaves idle have floating bottom plates, which the running line pumps some 0.17 V above their top plates over about 20 edges. The mismatch bench therefore finds those levels on the nominal line and starts every later line run with the plates preset to them, so that 6 settling edges replace 10, and the old figures carried 0.15 to 0.2 ps of the line's own drift. The figures below are from the `.ci/run` of commit 8e83406 on two cores (schematic) but where a row names another run.

| Figure | Value | Corner | Limit |
|---|---|---|---|
| dj_pp_ps, worst of ten seeds (seed cedar), line at T + e0 | 3.09 | ss | at most 10 |
| dj_pp_ps with every wire load doubled | 3.70 | ss, wire 2 | at most 10 |
| Time-interval error with no mismatch, line at T + e0 | 0.67 | ss | |
| Line and combiner pattern at T, worst seed | 3.92 (5.38 with doubled wire loads) | ss | at most 6 (budget, architecture section 4) |
| spe_worst_ps, static phase error at zero net pump charge, worst seed (spruce) | 2.52 | ss | at most 10 (stretch), 4 (budget) |
| The same, worst seed (hazel) | 2.09 | ff | |
| The same with doubled wire loads, from the mismatch bench (spruce) | 3.14 | ss, wire 2 | |
| window_seeds, seeds whose window reads inside their own e0 ± 2 ps | 10 of 10 | ss and ff | at least 10 |
| Nominal window edges at 1.2 GHz, late and early, and share of T | 14.5, 14.5 ps, 1.740%; 15.5, 15.5 ps, 1.860% | ss; ff | at most 2% of T |
| Nominal window edges at 0.8 GHz, and share of T | 21.5, 21.5 ps, 1.720%; 23.5, 23.5 ps, 1.880% | ss; ff | at most 2% of T |
| Floor of the window, three sigma plus the largest seed error plus 2 ps | 7.39 ps; 6.20 ps | ss; ff | |
| Margin to the cap at 1.2 and 0.8 GHz | 2.16, 3.50 ps; 1.17, 1.50 ps | ss; ff | at least 0 |
| Flip points' sigma over the seeds (`make window-sigma` of dc5905a) | 0.96 ps; 0.70 ps | ss; ff | |
| rj_rms_ps, 10 kHz to 400 MHz at 4.8 GHz (estimate) | 0.52 | tt | at most 4 |
| sij_pp_ps, 7 mV peak-to-peak ripple at 100 MHz, vctrl held | 5.21 | tt | at most 6 (stretch) |
| sij_pp_ps with the ripple on the bias generator alone, and on the cells alone | 2.79, 3.28 | tt | |

With the detector and pump in the run the eight output intervals of the worst seed (cedar) at T + e0 are 103.24, 105.03, 102.96, 104.55, 103.01, 103.12, 106.49 and 104.92 ps at ss. Its detector and pump add a slot pattern of 0.24 ps at most on the nominal line. Seeds spruce and yew reach T + e0 on the loop bench's code only above vhigh, where the band search would pick another band, and their figures are taken on that code. With every wire load doubled the worst seed's settled error is -3.14 ps (spruce), and every seed's line run completed. The line pattern was 6.74 ps on seed cedar before the tap buffers were widened from 3/2 to 24/16 fins, whose threshold draws set most of it (doc/failures/mismatch_tap_buffer_pattern.md), and the worst seed's static error 8.46 ps before the canceller's gates, the detector inputs and the pump sources were sized for matching (doc/failures/offset_matching.md).

Random jitter is an estimate from simulated sensitivities and device noise, not a noise transient, because ngspice devices are silent in transient. The impulse sensitivity of the cells, the latch and the driver comes from 50 small charge kicks in one transient, the device noise from .noise at the bias points of the cycle, and the loop's shaping from the loop gain measured in the same bench (a = 0.098 at tt). By source the estimate is 0.50 ps from the bias generator, 0.11 ps from line thermal noise, 0.07 ps from the pump, 0.03 ps from the latch, 0.02 ps from the driver and 0.004 ps from line flicker noise. The line is kicked with 2 fC at ten phases of its mid node, and cell 8 gives the floor (doc/failures/noise_kick_floor.md). The reference receiver, the canceller's gates, the detector's delay noise, the pulse generators and the tap buffers are not in the estimate (signoff/pending, noise_sources).

![Phase noise by source](doc/plots/phase_noise.png)

The supply bench holds vctrl at its value without ripple, so the loop's own correction of the ripple is not included. With the bias generator's reference at k·vdd/R the stretch row supply_jitter is met. The runs with the ripple on the bias generator alone and on the cells alone carry the bias generator's vbp to the cells at the same distance below their own supply (doc/failures/supply_split_vbp.md). Every seed's window reads inside 2 ps either side of its own settled error at ss and ff, after the window path was sized for matching (doc/failures/window_matching.md). Both corners meet the window's budget at both references, but the cap leaves 1.17 ps at ff and 1.2 GHz, about one sweep step, no seed runs on the 0.8 GHz code, and tt is not run (signoff/pending, offset_window).

### 3.5 Wire loads doubled

The analog blocks stay schematics, so the layout step is the rerun of range, static phase error and deterministic jitter with every wire load doubled (wire_scale 2). doc/wire_loads.py generates a table of each row's value and margin at both wire loads, with the plot below, from the values.csv of a sign-off run. doc/wire_loads.md, the table below and doc/plots/wire_loads.png give the `.ci/run` of commit 8e83406 on two cores, all on the schematic.

| Row | Corner | Limit | wire_scale 1 | Margin | wire_scale 2 | Margin | Margin moved |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 3.2 | 1.485 | 1.715 | 1.485 | 1.715 | +0.0% |
| range_low | ss | at most 3.2 | 1.058 | 2.142 | 1.058 | 2.142 | +0.0% |
| range_low | ff | at most 3.2 | 2.231 | 0.969 | 2.231 | 0.969 | +0.0% |
| range_high | tt | at least 4.8 | 10.01 | 5.21 | 9.964 | 5.164 | -0.9% |
| range_high | ss | at least 4.8 | 6.45 | 1.65 | 6.403 | 1.603 | -2.8% |
| range_high | ff | at least 4.8 | 15.98 | 11.18 | 15.83 | 11.03 | -1.3% |
| band_overlap | tt | at least 5 | 15.77 | 10.77 | 16.24 | 11.24 | +4.4% |
| band_overlap | ss | at least 5 | 7.895 | 2.895 | 7.939 | 2.939 | +1.5% |
| band_overlap | ff | at least 5 | 21.55 | 16.55 | 21.49 | 16.49 | -0.4% |
| band_window | tt | at most 1.5 | 1.373 | 0.127 | 1.373 | 0.127 | +0.0% |
| band_window | ss | at most 1.5 | 1.303 | 0.197 | 1.305 | 0.195 | -1.0% |
| band_window | ff | at most 1.5 | 1.456 | 0.044 | 1.456 | 0.044 | +0.0% |
| static_phase | tt | at most 10 | 1.456 | 8.544 | 1.398 | 8.602 | +0.7% |
| static_phase | ss | at most 10 | 2.692 | 7.308 | 0.3538 | 9.646 | +32.0% |
| static_phase | ff | at most 10 | 0.9433 | 9.057 | 0.5281 | 9.472 | +4.6% |
| det_jitter | ss | at most 10 | 3.091 | 6.909 | 3.695 | 6.305 | -8.7% |

The range rows are those of the `.ci/run` of commit 1c40b64 to the last digit. The margin of det_jitter shrinks by 8.7% with doubled loads, from 6.91 to 6.31 ps, because the doubled loads slow the tap buffers' and the combiner's edges, so that the same threshold offsets give larger time errors (doc/failures/jitter_wire_loads.md). The static phase error at ss is smaller with doubled loads because the doubled-load run starts near its settled control voltage and gives its one fitted offset, while the run at wire_scale 1 is read on the first period step, which had not settled (section 3.1). Every other margin moves by less than 5%.

![Margins with wire loads doubled, .ci/run of commit 8e83406](doc/plots/wire_loads.png)

### 3.6 Block benches

The block benches in benches/blocks/ give the figures below, run with scripts/ngrun at the corner named (`make blocks CORNER=...`, outside CI).

| Block figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| vlow, vmid, vhigh (V) | 0.252, 0.350, 0.448 | 0.239, 0.333, 0.426 | 0.265, 0.368, 0.470 | bias_generator_start_tb |
| Level source resistance, vlow, vmid, vhigh (Ω) | 230, 250, 230 | 276, 300, 276 | 184, 200, 184 | bias_generator_start_tb |
| Bias within 1% after power-up, worst coarse step | 3.2 ns | 4.9 ns | 2.1 ns | bias_generator_start_tb |
| Bias lag tau_b of vbn, coarse 0 to 3 | 0.66 to 0.80 ns | 1.05 to 1.22 ns | 0.44 to 0.56 ns | bias_generator_start_tb |
| Pump bias current at vmid, coarse 0 and 3 | 22 and 50 µA | 15 and 32 µA | 36 and 81 µA | bias_generator_tb |
| Pump compliance at 75 µA, currents within 5% and matched within 2% | 0.143 to 0.560 V | 0.168 to 0.488 V | 0.120 to 0.625 V | charge_pump_tb |
| Pump net charge a cycle for a +30 ps and a -30 ps error | +2.1, -1.9 fC | +1.9, -1.9 fC | +2.1, -1.9 fC | charge_pump_charge_tb |
| vctrl error 8 ns after a preset from either rail, 1.2 pF | 0.0006 mV | 0.085 mV | 0.0001 mV | preset_tb |
| Pump hold leakage, worst over vlow to vhigh | 0.14 nA | 1.37 nA | 0.22 nA | charge_pump_hold_tb |
| Loop capacitance, band 0 to band 15 | 372 to 970 fF | 450 to 1164 fF | 298 to 776 fF | loop_capacitor_tb |
| Pulse limit over T/8, T of 833 to 1250 ps | 0.99 to 1.01 | 0.97 to 0.99 | 1.00 to 1.01 | phase_detector_tb |
| Detector up and dn overlap at zero offset | 38.0 ps | 51.9 ps | 28.8 ps | phase_detector_tb |
| Window edges at vmid, 1.2 and 0.8 GHz codes | ±14.5 and ±19.5 ps | ±14.5 and ±22.0 ps | ±12.5 and ±24.5 ps | model bench detector measurement |
| Activity detector time-out | 5.45 ns | 7.11 ns | 3.96 ns | activity_detector_tb |
| Receiver delay, rise and fall | 18.8 and 19.4 ps | | | reference_receiver_tb |
| Pulse generator width | 25.8 ps | 38.5 ps | 17.9 ps | edge_combiner_tb |
| Output driver duty into 20 fF, 1.2 GHz | 50.5% | | | output_driver_tb |
| Narrowest pulse, enable swept over an output period | 50.5% | 49.4% | 50.7% | output_driver_tb |
| ref_lost to clk_out low | 39.4 ps | | | output_driver_tb |
| Divider duty at 1.2 GHz | 50.1% | | | tspc_divider_tb |

The canceller and pump block benches are also plain decks of the sign-off run (benches canceller and pump, at tt, ss and ff), and signoff/halm.toml holds three rows of the project's own for them. canceller_edges counts the tap-0 edges that reach no detector edge after arm and after the reference returns, and must be exactly 1. pump_match is the up against down current, worst over vlow to vhigh at 15, 40, 75 and 110 µA, and must be at most 2%. pump_compliance counts the pump settings whose compliance does not span 0.32 to 0.68 of vdd, and must be 0. The two circuit faults are aimed at these rows (section 3.9). scripts/ngrun adds its corner header to a deck that has none, so the same decks also run outside signoff. The next table gives their figures from the `.ci/run` of commit 70d0910 (schematic), after the pump's strings were lengthened at their rail ends, its buffer and drivers widened and its down sources sized for matching (doc/failures/pump_switch_skew.md), and the canceller's gates widened (doc/failures/offset_matching.md).

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| canceller_edges, both starts | 1 | 1 | 1 | exactly 1 |
| pump_match, worst of the four currents | 0.229% | 0.358% | 0.216% | at most 2% |
| pump_compliance | 0 | 0 | 0 | 0 |

The window figures come from the model bench's detector measurement in the `.ci/run` of commit 70d0910, whose offset steps are 1 ps near the edges, after the window delay and samplers were sized for matching (doc/failures/window_matching.md). The detector block bench measured the pulse limit and overlap before the detector's flip-flops and window path were widened, and was not rerun since; the model bench's measurement gives an overlap of 21.0, 28.3 and 16.3 ps at tt, ss and ff. No bench has measured the detector with doubled wire loads since the window was resized (signoff/pending, detector_wire2). The receiver, pulse generator, latch, output driver and divider figures are from the block benches of the first loop, whose circuits have not changed since.

### 3.7 Reference loss

When the reference stops, the line drains within about one period and the latch comes to rest low, so clk_out is held low long before the activity detector raises ref_lost (3 to 9 ns). ref_lost then resets the logic, disarms the canceller and gates the output. When edges return, the logic restarts and the output gate opens again only after lock, while the latch output is low. A missing edge costs one width-limited pump pulse.

The model bench runs every case on the model at each corner: stops of 5 ns, 20 ns and 1 µs with the reference held high and held low, each returning 0.37 of a period off the old grid, and one, two and three missing edges. The gate bench (`gate`) runs the transistor top with the logic in Icarus through d_cosim. In CI it runs power-up with the latch output q high, three missing edges at ss and ff, and a 20 ns stop held low with the return. At ss it awaits the relock after the return, through the window check of the overridden band, because the bench writes search bypass off once the first entry has started; at tt and ff the run ends 3 periods after the return, some 19 periods before the logic would arm the line again, and the three missing edges are followed by 6 periods before the stop (doc/failures/gate_cpu.md). `make gate-sweep CORNER=... PART=... CASES=...` runs the whole case set, or a list of its cases, on transistors outside CI with every relock, each part in a copy of the tree of its own, and doc/reference_loss.rst records those runs. On 2026-12-21 every case ran with its relock at tt and ss, and at ff every case but the two 1 µs stops, which did not finish (a 1 µs part at ff needs about 7,100 CPU-seconds and 10.5 GB at a 2 ps step). hold_periods is the time from the last reference edge to the last clk_out edge before the new out_en, in nominal periods, and clk_out must stay low from that edge up to the new out_en. When the relock is not awaited the hold ends at the end of the record. Any clk_out edge between the rise of ref_lost and the new out_en gives a hold of 1e9 periods, which fails loss_hold. min_pulse_pct is the narrowest high or low phase of clk_out over the case, whatever out_en does, as a share of T/4, and an output rise before the first out_en gives 0%. The run stops at the first output rise while the gate must hold clk_out low, because that rise decides the figure. The earlier reading, to the last fall of clk_out and over phases inside out_en alone, could not see a gate whose enable stayed high (doc/failures/gate_hold_blind.md). The model's hold is measured the same way, to the first rise of out_en after the return with clk_out quiet, and its figures did not move (doc/failures/model_loss_hold.md).

The worst figures at each corner are set side by side below: the model from the model bench, the transistors from the gate bench's CI case set (schematic), both from the `.ci/run` of commit 8e83406 on two cores. At ff the gate bench runs at a 2 ps step on Gear's rule, because the trapezoidal rule stalled at 4 ps and at 2 ps (doc/failures/gate_ff_stall.md). tt starts on the trapezoidal rule at 3 ps, because 4 ps stalled 0.8 ns into the stop in the `.ci/run` of commits 70d0910 and f3768ad, and ss at 4 ps.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference | 1.2 GHz | 0.8 GHz | 1.2 GHz | |
| loss_hold_periods, model, every stop | 1.00 | 1.00 | 1.00 | at most 16 |
| hold_periods, gate bench, 20 ns stop held low | 0.80 | 0.79 | 0.76 | at most 16 |
| loss_min_pulse_pct, model, every case | 45.81 | 47.87 | 45.50 | at least 40 |
| min_pulse_pct, gate bench, CI case set | 49.16 | 45.85 | 42.36 | at least 40 |
| hold_periods, gate sweep, whole set (ff without the 1 µs stops) | 1.32 | 1.31 | 1.27 | at most 16 |
| min_pulse_pct, gate sweep, whole set (ff without the 1 µs stops) | 48.07 | 45.34 | 44.08 | at least 40 |
| ref_lost after the last edge, gate bench | 5.44 ns | 7.07 ns | 3.93 ns | 3 to 9 ns (target) |
| Relock after the 20 ns stop's return, gate bench | not awaited | 177.6 ns | not awaited | |
| Relock after a return, model | 0.34 µs | 0.53 µs | 0.35 µs | |
| Gate bench CPU time (s) | 292 | 1053 | 547 | |

The missing-edge cases are set side by side below (narrowest phase of clk_out in percent of T/4; the model columns come from the model bench in the `.ci/run` of commit 70d0910, and the gate columns from the transistor gate sweep of 2026-12-21, doc/reference_loss.rst).

| Missing edges | Model tt | Model ss | Gate ss | Model ff | Gate ff |
|---|---|---|---|---|---|
| 1 | 46.20 | 48.01 | 45.6 | 45.72 | 44.6 |
| 2 | 45.92 | 47.90 | 45.8 | 45.58 | 44.1 |
| 3 | 45.84 | 47.88 | 45.9 | 45.55 | 44.1 |

The model's narrowest phase after missing edges lies 1.1 to 2.4 points above the transistors' of the gate sweep of 2026-12-21, and both stay above 44%. In the `.ci/run` of commit 70d0910 three missing edges gave 45.85% at ss and 42.36% at ff on the gate bench (Gear's rule at ff), against 47.88 and 45.55% in the model; the design's changes since the sweep and the change of integration method at ff were not separated. In the model the hold is one period in every stop, because the line drains (tap 8 of the last edge) long before ref_lost rises. On transistors the output stops about 1.3 reference periods after the last reference rise, so a stop held high holds 1.27 to 1.32 periods, and one held low, which ends on a fall, half a period less. A 5 ns stop returns before the model's time-out at tt and ss, so the model keeps lock through it there. On transistors ref_lost rises 5.44 to 5.46 ns after the last edge at tt and 3.93 to 3.95 ns at ff, before a 5 ns stop returns, so the logic restarts and relocks, and only at ss (7.07 ns) does the loop keep lock through it. The model relocks 0.34 µs (tt), 0.53 µs (ss) and 0.35 µs (ff) after a return; the transistors relocked 40.1 to 43.4 ns (tt), 72.6 to 73.9 ns (ss) and 49.7 to 50.1 ns (ff) after a return in the gate sweep, with the search bypassed by its registers.

The reference gap sweep (`make ref-lost-gap`, benches/blocks/ref_lost_gap_tb.sp, outside CI) runs the transistor activity detector with the real receivers of ref_lost, the canceller and the output driver, while the reference runs six cycles at 1.2 GHz, stops high or low and returns after a gap. For each receiver it finds, to 0.25 ps, the shortest gap at which that receiver takes the loss. For the logic this is ref_lost crossing vdd/2, where the sense bridge of the d_cosim benches reads it; for the canceller it is its enable flip-flop cleared, and for the driver its synchroniser cleared. The next table gives each of these gaps less the time-out, which is the gap at which ref_lost crosses vdd/2 when the reference never returns. It is from `make ref-lost-gap`, run from 14:48 to 15:47 UTC on 2026-12-21 (schematic, 757, 769 and 588 CPU-seconds at tt, ss and ff).

| Corner, stop | Time-out | Logic | Driver | Canceller | Spread |
|---|---|---|---|---|---|
| tt, held low | 5.418 ns | -15.0 ps | -12.7 ps | -5.3 ps | 9.8 ps |
| tt, held high | 5.435 ns | -16.0 ps | -14.8 ps | -12.3 ps | 3.7 ps |
| ss, held low | 7.079 ns | -20.1 ps | -16.2 ps | -5.7 ps | 14.5 ps |
| ss, held high | 7.090 ns | -24.2 ps | -21.7 ps | -17.0 ps | 7.2 ps |
| ff, held low | 3.926 ns | -11.1 ps | -9.8 ps | -4.5 ps | 6.6 ps |
| ff, held high | 3.953 ns | -10.2 ps | -9.6 ps | -8.0 ps | 2.1 ps |

At every corner the logic takes the loss first, then the driver, then the canceller. A gap inside the spread can therefore leave the canceller, or the canceller and the driver, running while the logic is reset, and both cases are harmless: the reset logic lowers arm, which clears the canceller, and out_en, which closes the driver through its synchroniser. A canceller cleared while the logic runs on, the hazard of design review C5, does not occur, because the canceller needs the longest ref_lost pulse of the three. The logic leads the driver by only 0.6 to 3.9 ps of gap, and the routed logic's reset input was not simulated on transistors. Had the driver taken the loss alone, it would have forced clk_out low and reopened through its synchroniser once ref_lost fell, the return that output_driver_tb measures (narrowest pulse after the return 50.5% at tt and T = 833 ps, run of 2026-12-21, schematic).

### 3.8 Logic through the flow

The flow bench (`flow`) takes rtl/ through the stock OpenROAD flow on the ASAP7 cells (flow/config.mk, flow/constraint.sdc). Synthesis uses the slow Liberty, and repair sees the slow and fast corners with a 20 ps hold margin. clk_logic is constrained at 300 MHz (the 1.2 GHz reference divided by four), the register port has input and output delays against it, and late, window, drift_low, drift_high, rst_n and ref_lost are false paths into their synchronisers. Every corner has a 5% early and late derate. The bench then times the routed design with its parasitics in OpenROAD, one corner's Liberty at a time. The figures below are from the flow bench in the `.ci/run` of commit 70d0910 (routed logic).

| Figure | Value | Limit |
|---|---|---|
| route_violations after detailed routing | 0 | 0 |
| setup_slack_slow_ps | 985.5 | at least 0 |
| hold_slack_slow_ps | 41.7 | at least 0 |
| setup_slack_fast_ps | 1163.9 | at least 0 |
| hold_slack_fast_ps | 27.0 | at least 0 |
| Cells (tap and tie cells included) and area | 1062, 116.2 µm² | |
| CPU time of the flow and the timing runs | 234 s | |

The fast-corner hold slack comes from the hold buffers that the flow inserts on the register port's inputs, whose data leaves the port 20 ps after the clock edge while the clock reaches the registers about 58 ps after the port.

![Routed logic](doc/plots/routed_logic.png)

### 3.9 Planted faults

Each fault below is a patch in faults/ that signoff applies to a copy of the project, after which it runs the named row at every corner of that row. The patches start with a note that they are deliberate test bugs. The results marked CI are from the faults check of the `.ci/run` of commit 8e83406 on two cores, which caught all five.

| Fault | Patch | Row | Runs | Result |
|---|---|---|---|---|
| The band search skips the window check | faults/window_check.patch | logic_bench | CI | caught: logic.failures 2 |
| The flow drops hold repair | faults/hold_repair.patch | flow_hold_fast | CI | caught: hold_slack_fast_ps -25.07 |
| The canceller passes the first edge | faults/canceller_first_edge.patch | canceller_edges | CI | caught: dropped_tap0_edges 0 at tt, ss and ff |
| The same patch | faults/canceller_first_edge.patch | start_grid | with --release only | caught in a whole `signoff run` of an earlier tree, made before this entry moved to the release: grid_points 16 at tt, ss and ff, false_locks 0 |
| The error amplifier's inputs are swapped | faults/error_amp.patch | pump_match | CI | caught: match_pct 60.3 to 74.7 at tt, ss and ff |
| The output driver's enable is tied high | faults/driver_enable.patch | loss_pulse | CI | caught: min_pulse_pct 0 at tt, ss and ff |

The canceller and pump patches were made again on the blocks as sized for matching, and each still applies and is caught. The canceller fault was planned to show as false locks in the model. It does not: the model's detector, handed tap 0 and tap 8 of the same edge, keeps that pairing while the line is faster than a period, so late reads 1 on every sample and window never rises. The band search then walks to the fastest code and fails its fast-limit check, and every start ends in cal_fail. No run declares lock, so false_locks stays 0, and on the model the fault is caught by start_grid instead, which counts the start points that end as expected (16 of 64 with the fault, the 16 that must end in cal_fail). That entry's three model runs take about 15 CPU-minutes, which the CI budget does not hold, so it runs only with --release (signoff/pending, fault_canceller_model). In CI the same patch is caught by the canceller deck, whose dropped-edge count falls from 1 to 0.

With the error amplifier's inputs swapped, the trim loop that matches the up and down currents has positive feedback, so trim runs to a rail and the up current misses the down current by 60 to 75% over vlow to vhigh. An earlier entry aimed at static_phase crashed the faulted loop bench in its pump measurement, because the transient operating point failed with the trim loop bistable; that was no catch, so the fault is aimed at the pump deck, which measures the current match directly.

The driver_enable patch ties the data input of the output driver's enable synchroniser to vdd, so clk_out follows the latch from the first arm. The gate bench sees an output rise before the first out_en in the power-up case at every corner and stops there. Both figures then fail, min_pulse_pct at 0 and hold_periods at 1e9, so loss_pulse and loss_hold fail together. The fault is caught by that early rise, and no transistor run shows an edge leaking through a stop (signoff/pending, gate_leak). Its three gate runs took 2.2, 2.4 and 3.3 CPU-minutes at tt, ss and ff.

### 3.10 Crossings

`make crossings` runs the block benches and the tuning bench outside CI at the crossing corners (ss at -40 °C, ff at 105 °C and 0.665 V, and tt with both passive extremes), and `make crossing-loops` runs the transistor loop bench at the first two. doc/crossings.rst records the runs of 2026-12-22, their commands and times, the main figures of each bench and the failures. They are of the design of commit 17f2edc, before the detector, canceller and pump were sized for matching, the tap buffers widened and the sign sampler changed, and none was rerun since. The block benches that found no DC operating point at ss and -40 °C (bias_generator_start_tb, delay_line_tb, output_driver_tb and the tuning bench) now start from a 10 ns supply ramp where the solver fails, and every bench ran at every crossing but phase_detector_tb, which ran at tt with the passives 20% high alone, for time. Both transistor loop runs locked, with a static phase error of 0.55 ps at ss, -40 °C and 0.81 ps at ff, 105 °C, but their first errors were +47.0 and -4.3 ps against the 30 ps the code choice aims at, and step_error_pct on the acquisition read 6.3 and 23.4%. Among the block figures, delay_line_tb at ss, -40 °C completes with its line delays not monotonic in vctrl, bias_fine_tb stops in its fine-code step at two crossings, delay_line_range_tb finds no operating point for the fastest bands at ff, and fourteen figures of the tuning and block benches lie outside their block targets (window ratio, band overlap, drift, supply sensitivity, fine step, line loop gain and the detector window at T 833 ps at tt with the passives 20% high). They stand in signoff/pending (crossings, crossing_loops).

### 3.11 Drift tracking

Supply and temperature move after the band is chosen. The bias generator takes its reference current from an amplifier that holds a resistor at a fixed fraction of the supply, so a starved cell's delay follows R·C rather than the supply, and what remains is tracked in lock by the fine code (section 2). The tuning bench prints the bias generator's own figures at every corner on the delay of one cell times 8 (drift_pct over the corner's condition and the four extremes 0.665 and 0.735 V by -40 and 105 °C at a fixed vctrl, supply_pct_per_mv from the corner's supply ±10 mV at a fixed vctrl, and the fine step over codes 0 to 63). bias_fine_tb steps the fine code by one and gives the time constant of the starver current. The drift monitor's block deck (drift_monitor_tb) sweeps vctrl slowly through each level at the corner and at the four extremes on its process, and `make drift-monitor-seeds` runs the ten mismatch seeds at ss. The figures below are schematic, from the `.ci/run` of commit 1c40b64 for the tuning bench (the drift, supply and least fine step figures are the same in the `.ci/run` of commit 8e83406, and the largest fine step at ff is that run's 0.49%, where each fine code now starts Newton from its own switch nodes), from `scripts/ngrun` on 2026-12-21 for the block decks, and from `make drift-monitor-seeds` on 2026-12-22 for the seeds.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| drift_pct, worst code (coarse step 3) | 4.41 | 4.18 | 5.69 | at most 4 |
| supply_pct_per_mv, worst code | 0.024 | 0.111 | 0.058 | at most 0.08 |
| Fine step, least to largest (% of the delay a code) | 0.33 to 0.41 | 0.29 to 0.38 | 0.30 to 0.49 | 0.3 to 0.4 |
| Fine step time constant, coarse 0 to coarse 3 (ns) | 200 to 340 | 288 to 479 | 128 to 219 | at least 100 periods |
| Drift monitor offset, nominal, corner and extremes (mV) | -0.23 to -0.004 | -0.23 to -0.004 | -0.23 to -0.004 | |
| Drift monitor offset, worst of ten seeds (mV, seed maple) | | 4.51 | | at most 10 |
| Drift monitor hysteresis (mV) | 3.9 to 5.4 | 3.9 to 5.4 | 3.9 to 5.4 | about 5 |

The coarse steps 0 to 2 drift by 1.0 to 2.5% at every corner. Coarse step 3 runs the most current, and its cells, limited by their band switches, slow when hot, so it misses the 4% target at every corner. At ss its supply sensitivity misses 0.08%/mV for the same reason, and the fine step spreads with how closely the line follows its current at each corner. Each target has three recorded attempts in doc/failures/ and stays in signoff/pending (bias_drift, bias_supply, fine_step_low, fine_step_high). The monitor responds 6 to 23 ns after a 10 mV step (drift_monitor_tb, schematic), which is two to seven logic cycles and delays a fine step by that much beyond the tracker's count of eight.

The model bench measures, at each of the four extremes on the corner's process and passive scales, the ladder levels, the monitor's switching levels, the pump currents, the fine step and the line curves of the codes the search can visit there, and interpolates each linearly along a ramp (design review R28). Each drift run locks from reset with the logic's own search at one extreme and at 0.8, 1.0 or 1.2 GHz, ramps linearly to another extreme over 20 µs and holds there for 2 µs, with tracking on: 12 ordered pairs at each frequency, 36 runs a corner. The figures below are from the `.ci/run` of commit 1c40b64 (model on schematic block curves).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| drift_restarts, runs in which out_en fell or the search restarted | 0 | 0 | 0 | 0 |
| drift_margin_pct, least distance of vctrl from vlow or vhigh, % of the span | 19.07 | 19.36 | 17.81 | at least 10 |
| Most fine steps in one run | 29 | 31 | 8 | |
| CPU time of the whole model bench, block measurements included (s) | 646 | 624 | 788 | 480 |

At ss the run from 0.735 V and -40 °C to 0.665 V and 105 °C uses 31 of the 31 codes above the middle code, so little of the fine range is left in that direction. The model's pump currents are measured at fine code 32 only.

The worst tt run is plotted below from the model (made by `make drift-plot`).

![Drift run at tt](doc/plots/drift_run.png)

`make drift-ramp` runs the transistor top with the logic at tt with tracking on, locks at 0.735 V on a bypassed code and ramps the supply to 0.665 V over 300 ns, and runs the model on the same code and ramp. doc/drift.rst records the run of 2026-12-21. On transistors the loop held lock and out_en through the ramp, vctrl moved from 54.0 to 73.0% of the span and stayed inside vqhigh, and no fine step was taken. The model, which locked 15 mV higher on its cell curves, passed vqhigh at 291.6 ns and stepped the fine code once, with out_en held.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, which carries ngspice, the ASAP7 kit in $PDK_ROOT, Verilator, Icarus Verilog and `signoff`. Each installs the Debian packages it needs on first use.

| Command | What it runs |
|---|---|
| `make loop` | The main job: the whole transistor loop with the logic at one corner (`CORNER=tt`), through `signoff sim` |
| `make test` | Tests of the measurement code, the model's unit tests and the logic lint |

The other targets are listed in the next table.

| Target | What it runs |
|---|---|
| `make model` | Builds build/model/halm_model and build/model/halm_logic_bench around the Verilated logic |
| `make model-test` | The model's unit tests |
| `make lint`, `make reset-test`, `make synth-check` | Verilator lint, the Icarus reset test and a Yosys synthesis of the logic |
| `make logic-params` | Regenerates benches/logic/params_tt.txt from the model bench at tt |
| `make tuning` | The tuning bench at one corner |
| `make blocks CORNER=ss` | Every block bench at one corner, outside CI |
| `make noise` | The noise bench at tt |
| `make plots` | The lock transient, tuning-curve, phase-noise and wire-load plots from a sign-off run |
| `make wire-loads WIRE_VALUES="..."` | The wire-load table doc/wire_loads.md and its plot from the values.csv of sign-off runs |
| `make loop-behavioural`, `make loop-swap SWAP="block ..."` | The loop on behavioural stand-ins in spice/behavioural/, with named blocks as transistors |
| `make flow`, `make flow-plot` | The logic through the stock OpenROAD flow, and doc/plots/routed_logic.png from its GDS |
| `make gate-sweep CORNER=ss` | The gate bench's whole case set at one corner, outside CI |
| `make crossings` | Block benches and the tuning bench at the crossing corners, outside CI |
| `make crossing-loops` | The transistor loop bench at ss, -40 °C and ff, 105 °C, 0.665 V, outside CI |
| `make window-sigma` | The offset bench at ss and ff with each seed's detector edges and their spread, outside CI |
| `make drift-ramp`, `make drift-ramp DRIFT_MODE=model` | The transistor top through a supply ramp in lock at tt beside the model, or the model alone, outside CI |
| `make drift-monitor-seeds` | The drift monitor's offsets over the ten mismatch seeds at ss, outside CI |
| `make drift-plot DRIFT_RUN=...` | doc/plots/drift_run.png from a model bench run's worst drift run |
| `make datasheet VALUES=... DATASHEET_RUN="..."` | The datasheet's row tables from the values.csv of a whole sign-off run |
| `make signoff` | `signoff run signoff/halm.toml`, as CI runs it |

## 5. Sign-off

`signoff` is a tool the project needs: it runs the project's benches at the corners of signoff/halm.limits.toml and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. The `.ci/run` of commit 8e83406 ran on a clean clone beside ../shared with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`, so that nproc and signoff saw two). It ended SIGNOFF OPEN with exit 0, with 43 of the 48 items of its spec check passed and the five faults planted in CI caught, each by a figure. The five rows that failed stand in signoff/pending with their figures: model_gain (36.54% at tt) and the bias generator's own targets bias_drift (4.41, 4.18 and 5.69% at tt, ss and ff), bias_supply (0.111%/mV at ss), fine_step_low (0.292% at ss) and fine_step_high (0.409% at tt and 0.487% at ff). static_phase_wire2 and det_jitter_wire2 were met at every corner. The other open parts of the specification stand in signoff/pending too, so no run is signed off. Nor does CI cover the canceller fault's entry on the model, which is planted only with `signoff run --release`. No analog block is drawn, so no figure comes from an extracted layout. The figures of section 3 are those of this run unless named otherwise.

CI (`.ci/run`) installs its packages, runs `make test`, builds the model, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending and the cpu_s of every bench run in a table, prints its wall time and its CPU-minutes against a budget of 150, and exits with signoff's code. The two-core run took 6797 s (113.3 minutes) and 219.9 CPU-minutes (the shell's `time` around the script: real 113m17s, user 218m24s, sys 1m33s). It finished inside the 120 minutes at which CI stops, but not within the 100 minutes and 150 CPU-minutes of the budget (signoff/pending, ci_cpu and two_core). For its first 31 minutes two `signoff sim` runs of the loop bench (ff, and ss with doubled wire loads) ran beside it on the machine's other cores, pinned away from the two that CI used.

The bench runs took 218.3 CPU-minutes by their own cpu_s, as listed in the next table with those of the `.ci/run` of commit f3768ad on 8 cores, before the cuts of doc/failures/loop_cpu.md, model_bench_cpu.md, gate_cpu.md, mismatch_offset_cpu.md, line_tuning_run_time.md, supply_run_time.md and noise_run_time.md.

| Bench | CPU-minutes, two cores (8e83406) | By run | CPU-minutes, 8 cores (f3768ad) |
|---|---|---|---|
| loop | 92.9 | 19.5, 23.8 and 24.4 at tt, ss and ff, and 8.0, 7.3 and 9.9 with doubled wire loads | 110.2 |
| gate | 31.5 | 4.9, 17.6 and 9.1 at tt, ss and ff | 47.2 |
| model | 27.8 | 7.4, 7.4 and 13.0 at tt, ss and ff | 40.6 |
| mismatch | 21.6 | 10.7 at ss and 10.9 with doubled wire loads | 28.3 |
| offset | 10.3 | 4.6 and 5.7 at ss and ff | 11.8 |
| tuning | 8.8 | 1.1 to 1.7 a run, six runs | 15.7 |
| flow | 4.7 | | 4.3 |
| supply | 2.5 | | 2.9 |
| noise | 1.5 | | 1.9 |
| canceller and pump decks | 1.8 | | 2.0 |
| planted faults | 14.9 | driver_enable 7.8, hold_repair 4.6, canceller 1.6, error_amp 0.6, window_check 0.3 | 16.8 |

The rest of the 219.9 CPU-minutes is the tests and the builds. Every bench but the logic and flow benches, the decks, the model bench at tt and ss and the tuning bench on five of its six runs is over its CPU line of the architecture (signoff/pending, loop_cpu, wire2_cpu, model_cpu, gate_cpu, mismatch_cpu, tuning_cpu, offset_cpu, supply_cpu, noise_cpu). The largest single costs are the transistor loop runs (23 ns to pump_en, the acquisition and two period steps until the second has settled, 800 to 1100 CPU-s a run at wire_scale 1) and the gate bench's relock at ss (35 logic cycles set by the logic's own sequence, about 760 CPU-s). The same unchanged deck has taken up to 30% more CPU on a loaded machine than on a quiet one.

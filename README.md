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
        coarse[1:0] -> bias_generator (line and pump current in four steps)
        tap0, tap8 -> first_edge_canceller -> ref_pd, fb_pd (identical gates and loads)
        ref_pd, fb_pd -> phase_detector -up, dn (cut off T/8 after they rise)-> charge_pump -> vctrl
        vctrl -> loop_capacitor (switched by band[3:0]), bias_generator -> vbn, vbp, pump bias, vmid, vlow, vhigh
        tap1..tap8 -> edge_combiner (8 pulse_generator, set_reset_latch) -> output_driver -> clk_out, 20 fF
```

The leaf blocks, one file each, are listed in the next table.

| Block | Topology |
|---|---|
| reference_receiver | Two-inverter chain, 0.35 fF input |
| first_edge_canceller | Falling-edge flip-flops opening the line gate, then the detector gates |
| delay_cell | Two current-starved inverters with bottom-plate switched shunt bands, idle-plate keepers and a full-swing tap buffer |
| bias_generator | Steered pair centred on vmid over a coarse-switched mirror master, 1 kΩ level ladder, mirrored to the line and the pump |
| phase_detector | Tri-state detector with a reset-delay cell, a pulse limit made of one delay cell, a starved window stage, sign and window samplers |
| charge_pump | Current steering with a replica branch, weak-inversion source and sink strings, error amplifier with rail-to-rail trim |
| loop_capacitor | 370 fF plus 40, 80, 160 and 320 fF switched by band[3:0] |
| pulse_generator | AND of the tap and its delayed inverse |
| set_reset_latch | Cross-coupled inverters with four set and four reset pull-downs |
| output_driver | Two falling-q flip-flops on the enable, AND gate, tapered buffer |
| activity_detector | Edge-discharged ramp recharged by a mirrored current |
| tspc_divider | Input buffer and two true single-phase-clock divide-by-2 stages |

The levels delay_line, edge_combiner and halm_top only instantiate leaves and carry their wire loads.

## 2. Operation

The logic runs on clk_logic, the reference divided by four. After reset release it idles, with vctrl held at vmid, until the enable bit is written. It then keeps the fastest coarse step whose band 14 at vlow reads late, binary-searches the sixteen bands at vmid, and checks the chosen band at vhigh (tap 8 must be early) and at vlow (tap 8 must be late). A trial takes 11 logic cycles and votes on four fresh late samples. In the closed loop vctrl is preset to vmid, the canceller is re-armed and pump_en rises. Lock is declared after the lock count of consecutive window-high cycles, and out_en then rises. A 256-cycle time-out retries the search once and then sets cal_fail. Four window-low cycles in lock restart the search. On every stop out_en falls first, and arm, band and coarse hold two more cycles so the output driver has closed. ref_lost resets the sequencer at once, with clk_logic stopped, and its release passes a two-flip-flop synchroniser.

The registers are listed in the next table. They are written on the rising edge of clk_logic and are reset by rst_n only.

| Address | Name | Bits |
|---|---|---|
| 0 | control | [0] enable, [1] override (the code register, window-checked), [2] bypass (the code register with no search or check, for characterisation) |
| 1 | code | [3:0] band, [5:4] coarse |
| 2 | lock | [4:0] lock count, reset value 16, values below 4 act as 4 |
| 3 | status, read only | [0] lock, [1] cal_fail, [2] searching, [3] ref_lost seen (sticky, a write of 1 clears it) |
| 4 | chosen, read only | [3:0] band, [5:4] coarse |

## 3. Results

Every figure below names the bench that made it and comes from one of three sources: the schematic (hand-written netlists with estimated wire loads, simulated in ngspice on the kit's BSIM-CMG models), the schematic with every wire load doubled (wire_scale 2), or the C++ loop model fitted to block benches at the same corner. No figure comes from an extracted layout, because no analog block is drawn.

### 3.1 Transistor loop

The loop bench (`loop`) runs the whole transistor top with the logic in Icarus through d_cosim, at a 1.2 GHz reference. After reset release the bench writes the code, bypass, a lock count of 4 and enable, and the logic presets vmid, arms, raises pump_en, counts window and raises out_en on transistors. The code is the one whose first error at vmid is nearest +30 ps on the running line: the bench runs the whole line of the code its block curves pick at one edge a period, scales that coarse step's curves to it and picks again, and the chosen code's curve and the excess of its first edges after arm go to the model. The run ends 10 logic cycles after out_en. The runs at wire_scale 2 start at the control voltage where the model settles and give the static phase error alone. The figures below are from `signoff sim signoff/halm.toml loop` at each corner and wire load (schematic), run three at a time on 8 cores.

| Figure | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 | Limit |
|---|---|---|---|---|---|---|---|
| Coarse step, band | 2, 5 | 3, 1 | 0, 6 | 2, 5 | 3, 1 | 0, 6 | |
| locked | 1 | 1 | 1 | | | | 1 |
| static_phase_ps, tap8(k) - tap0(k+1) | 0.66 | 0.90 | 0.04 | 0.86 | 1.03 | 0.40 | at most 10 |
| First error (wire 1 at the vmid preset, wire 2 at the model's settled vctrl) | +24.8 ps | +11.6 ps | +5.9 ps | +1.4 ps | +8.1 ps | -3.0 ps | |
| Logic cycles from pump_en to out_en | 8 | 6 | 6 | | | | |
| power_mw in lock | 3.42 | 2.60 | 3.81 | | | | at most 20 (tt) |
| duty_pct | 50.7 | 49.6 | 51.2 | | | | 48 to 52 (stretch) |
| vctrl in lock | 0.367 V | 0.335 V | 0.374 V | | | | vlow to vhigh |
| step_error_pct, model against transistors | 4.8 | 7.7 | 14.5 | | | | at most 20 |
| model_offset_ps, model's first error less the transistors' | +0.2 | -0.9 | -0.4 | | | | |
| CPU time of the closed-loop run / whole bench (s) | 1065 / 1367 | 929 / 1268 | 983 / 1369 | 624 / 904 | 590 / 871 | 648 / 942 | |

The eight output intervals in lock are 105.6, 103.6, 105.2, 103.1, 106.2, 103.9, 105.9 and 100.0 ps at tt, 102.7, 105.8, 102.8, 105.7, 103.6, 106.1, 104.0 and 102.7 ps at ss, and 107.2, 102.8, 105.9, 101.8, 107.4, 102.8, 105.9 and 99.5 ps at ff. The alternation of 2 to 5 ps is the latch's rise and fall delay difference, which also sets the duty cycle. The eighth interval, which the static phase error shifts, is 2 to 4 ps shorter than the other even intervals at tt and ff although the static phase error is under 1 ps. Its cause is not yet known, and the mismatch bench, which prints the spacing with no mismatch, is not written yet.

The model agrees with the transistors within 15% at every corner. It starts at the transistors' vctrl at the first comparison and carries the line's start after arm, and its first error is within 0.9 ps of theirs. The first errors at ss and ff are small because no code of those corners lies nearer +30 ps at vmid. doc/failures/model_agreement.md gives the four attempts, and doc/failures/line_running_delay.md the difference between the cell curves and the running line.

The runs at wire_scale 2 start from the model's settled control voltage and run 40 reference periods after pump_en. They take longer than the 10 CPU-minutes planned for them (signoff/pending, wire2_cpu).

The lock transient of the tt run is shown below with the model on the same step (made by `make plots` from the bench's errors.txt). vctrl is sampled at each tap-0 edge.

![Lock transient at tt](doc/plots/lock_transient.png)

### 3.2 Tuning range

The tuning bench (`tuning`) measures one delay cell between a driving and a load cell on the bias generator, for every coarse step and band at vlow, vmid, vhigh and both rails, and checks the whole line on one band a coarse step. The figures below are from the tuning bench in `signoff run signoff/halm.toml` (schematic, wire_scale 1 and 2).

| Figure | tt | ss | ff | tt, wire 2 | ss, wire 2 | ff, wire 2 | Limit |
|---|---|---|---|---|---|---|---|
| fout_low_ghz, 4/Tmax of the slowest code at vlow | 1.486 | 0.866 | 2.724 | 1.486 | 0.867 | 2.721 | at most 3.2 |
| fout_high_ghz, 4/Tmin of the fastest code at vhigh | 9.738 | 5.815 | 16.72 | 9.663 | 5.772 | 16.62 | at least 4.8 |
| overlap_min_pct, adjacent bands at vlow and vhigh | 16.17 | 14.32 | 17.06 | 16.33 | 14.58 | 16.16 | at least 5 |
| window_ratio_max, D(vss)/D(vdd) of any band | 1.355 | 1.384 | 1.323 | 1.355 | 1.384 | 1.324 | at most 1.5 |
| Least overlap of adjacent coarse steps (%) | 139.5 | 149.9 | 121.6 | 138.1 | 148.2 | 119.9 | |
| Least delay span of a coarse step over its bands | 3.27 | 3.40 | 3.02 | 3.24 | 3.38 | 3.00 | |
| Whole line against 8 cells, largest difference (%) | 1.50 | 1.13 | 2.00 | 1.44 | 1.11 | 1.89 | |
| CPU time (s) | 121 | 151 | 103 | 118 | 154 | 105 | |

Doubling every wire load moves the range ends by less than 1% and the band overlap by at most 0.9 points, because the wire loads are under 1% of a cell node.

![Tuning curves](doc/plots/tuning_curves.png)

### 3.3 Loop model and logic

The model bench (`model`) measures the blocks at the run's corner (line delay of every code on a grid of control voltages, pump currents, loop capacitance, bias lag, detector overlap, pulse limit, window and late offset, activity time-out) and runs the C++ model with the Verilated logic over a 64-point start grid at 0.8, 1.0 and 1.2 GHz. The figures below are from `signoff sim signoff/halm.toml model` at each corner (model, fitted to the block measurements of the same run).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| false_locks over the grid | 0 | 0 | 0 | 0 |
| grid_points, least of the three frequencies | 64 | 64 | 64 | at least 64 |
| lock_time_us, worst from reset release to out_en | 0.524 | 0.524 | 0.639 | at most 1.5 |
| bandwidth_mhz, worst code and frequency | 21.9 | 16.6 | 23.6 | at most 40 |
| Loop gain a, least and largest over codes and frequencies | 0.032 to 0.115 | 0.049 to 0.089 | 0.050 to 0.135 | |
| Model speed (reference cycles per CPU-second) | 1.9 million | 2.1 million | 1.4 million | |
| CPU time (s) | 217 | 267 | 250 | |

The model interpolates every curve between its grid points with a monotone cubic. The least loop gain, 0.032 at tt, is that of codes whose lock point lies within 11 mV of vhigh at 1.0 and 1.2 GHz, where the line's delay curve flattens; it is below the 0.04 of the gain budget, and those codes settle in about 150 cycles.

The 64 points at each frequency are every combination of four start voltages of vctrl (0, vdd/3, 2vdd/3 and vdd), the four phases of the divider against the reference, and four starts: a search with the bias lag settled, a search with the lag at the far rail, an override at the code the search would choose, and an override whose window excludes T, which must end in cal_fail. The transistor loop simulates about 0.04 reference cycles a CPU-second, so the model runs some 40 million times faster.

The logic bench (`logic`) closes the Verilated logic around the model with the tt parameters in benches/logic/params_tt.txt, which `make logic-params` generates from the model bench's measurement step. It runs 15 cases and reports no failure: lock at 0.8, 1.0 and 1.2 GHz, no code can reach T (cal_fail, out_en low), window never rises (one retry, then cal_fail), consecutive trials of opposite sign, reference loss with the clock stopped and return at a new phase, an overridden band that fails the window check, a window check that moves one band, a gap between two bands (cal_fail), bypass, loss of lock and relock, stop sequencing (out_en falls first, arm and the code hold two cycles, also checked in every other case), a short ref_lost that restarts the search, and T within 2 ps of D(c, 15, vlow) with a late sampler that reads each way (36 runs lock, none ends in cal_fail). The Icarus reset test reports no unknown output over about 5,000 cycles, including ref_lost rising while clk_logic is stopped. Verilator lint is clean, and Yosys maps the logic with no latch.

### 3.4 Jitter, mismatch and supply

The mismatch bench (`mismatch`) runs the delay line with its bias generator, the edge combiner and the output driver into the 20 fF sampler at ss, once with no mismatch and once for each of ten named seeds. Every transistor of those blocks carries its own threshold offset (delvtrand, Gaussian, 20 mV over the square root of its fin count). For each case vctrl is set by search on the running line at 1.2 GHz, on the code the loop bench chooses, until tap 8 lies within 2 ps of T after tap 0, and each tap's output edge is then moved by k/8 of the remaining difference, as the loop would move it. dj_pp_ps is the peak-to-peak time-interval error of clk_out's rising edges over four reference periods against a grid of exactly T/8, worst seed. The offset bench (`offset`) runs the canceller, detector, pump with its bias generator and the loop capacitor at ss over ten seeds, finds the tap-8 offset at which the pump's net charge a cycle is zero and reads the window sampler there. The noise bench (`noise`) and the supply bench (`supply`) run at tt. The figures below are from `signoff sim signoff/halm.toml BENCH` at the corner named (schematic).

| Figure | Value | Corner | Limit |
|---|---|---|---|
| dj_pp_ps, worst of ten seeds (seed birch) | 8.01 | ss | at most 10 |
| dj_pp_ps with every wire load doubled (seed birch) | 9.36 | ss, wire 2 | at most 10 |
| Time-interval error with no mismatch | 1.29 | ss | |
| spe_worst_ps, static phase error at zero net pump charge, worst seed (cedar) | 9.44 | ss | at most 10 (stretch) |
| Static phase error at zero net pump charge with no mismatch | 0.74 | ss | |
| Seeds whose window sampler reads inside at that error | 8 of 10 | ss | |
| rj_rms_ps, 10 kHz to 400 MHz at 4.8 GHz (estimate) | 0.40 | tt | at most 4 |
| sij_pp_ps, 7 mV peak-to-peak ripple at 100 MHz, vctrl held | 13.3 | tt | at most 6 (stretch) |

The eight output intervals with no mismatch are 102.95, 106.02, 102.50, 105.52, 102.94, 106.12, 102.16 and 105.10 ps at ss, and those of the worst seed 100.37, 115.42, 99.13, 101.39, 107.62, 104.27, 101.09 and 104.02 ps. The worst seed's second interval (tap 2 to tap 3) is about 10 ps longer than with no mismatch.

Random jitter is an estimate from simulated sensitivities and device noise, not a noise transient, because ngspice devices are silent in transient. The impulse sensitivity of the cells, the latch and the driver comes from 50 small charge kicks in one transient, the device noise from .noise at the bias points of the cycle, and the loop's shaping from the loop gain measured in the same bench (a = 0.102 at tt). By source the estimate is 0.37 ps from the bias generator, 0.13 ps from line thermal noise, 0.11 ps from the pump, 0.03 ps from the latch, 0.02 ps from the driver and 0.004 ps from line flicker noise. The reference receiver, the canceller's gates, the detector's delay noise, the pulse generators and the tap buffers are not in the estimate (signoff/pending, noise_sources).

![Phase noise by source](doc/plots/phase_noise.png)

The supply bench holds vctrl at its value without ripple, so the loop's own correction of the ripple is not included. The line's delay follows the supply with vctrl fixed, and the stretch row supply_jitter is missed (signoff/pending, supply_sensitivity). At two of the ten offset seeds (cedar and hazel) the window reads outside at the zero-charge error, because the threshold offsets narrow the 14 ps window to under 7 ps on one side (signoff/pending, offset_window).

### 3.5 Wire loads doubled

The analog blocks stay schematics, so the layout step is the rerun of range, static phase error and deterministic jitter with every wire load doubled (wire_scale 2). The table below gives each row's value and margin to its limit at both wire loads, at every corner its rows name, and how far the margin moved. doc/wire_loads.py generates it, with the plot below, from the values.csv of the sign-off runs (tuning and loop from `.ci/run`, mismatch from `signoff sim signoff/halm.toml mismatch --corner ss`), all on the schematic.

| Row | Corner | Limit | wire_scale 1 | Margin | wire_scale 2 | Margin | Margin moved |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 3.2 | 1.486 | 1.714 | 1.486 | 1.714 | +0.0% |
| range_low | ss | at most 3.2 | 0.8663 | 2.334 | 0.8665 | 2.333 | -0.0% |
| range_low | ff | at most 3.2 | 2.724 | 0.476 | 2.721 | 0.479 | +0.6% |
| range_high | tt | at least 4.8 | 9.738 | 4.938 | 9.663 | 4.863 | -1.5% |
| range_high | ss | at least 4.8 | 5.815 | 1.015 | 5.772 | 0.972 | -4.2% |
| range_high | ff | at least 4.8 | 16.72 | 11.92 | 16.62 | 11.82 | -0.8% |
| band_overlap | tt | at least 5 | 16.17 | 11.17 | 16.33 | 11.33 | +1.4% |
| band_overlap | ss | at least 5 | 14.32 | 9.32 | 14.58 | 9.58 | +2.8% |
| band_overlap | ff | at least 5 | 17.06 | 12.06 | 16.16 | 11.16 | -7.5% |
| band_window | tt | at most 1.5 | 1.355 | 0.145 | 1.355 | 0.145 | +0.0% |
| band_window | ss | at most 1.5 | 1.384 | 0.116 | 1.384 | 0.116 | +0.0% |
| band_window | ff | at most 1.5 | 1.323 | 0.177 | 1.324 | 0.176 | -0.6% |
| static_phase | tt | at most 10 | 0.6557 | 9.344 | 0.8597 | 9.14 | -2.2% |
| static_phase | ss | at most 10 | 0.8958 | 9.104 | 1.034 | 8.966 | -1.5% |
| static_phase | ff | at most 10 | 0.04423 | 9.956 | 0.3987 | 9.601 | -3.6% |
| det_jitter | ss | at most 10 | 8.005 | 1.995 | 9.359 | 0.641 | -67.9% |

The margin of det_jitter shrinks by two thirds, from 2.0 to 0.6 ps, because the doubled loads slow the tap buffers' and the combiner's edges, so that the same threshold offsets give larger time errors (doc/failures/jitter_wire_loads.md). Every other margin moves by less than 8%.

![Margins with wire loads doubled](doc/plots/wire_loads.png)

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
| Window flip, T near 850 and 1250 ps | 14 and 18 ps | 14 and 18 ps | 10 to 14 and 18 ps | model bench detector measurement |
| Activity detector time-out | 5.45 ns | 7.11 ns | 3.96 ns | activity_detector_tb |
| Receiver delay, rise and fall | 18.8 and 19.4 ps | | | reference_receiver_tb |
| Pulse generator width | 25.8 ps | 38.5 ps | 17.9 ps | edge_combiner_tb |
| Output driver duty into 20 fF, 1.2 GHz | 50.5% | | | output_driver_tb |
| Narrowest pulse, enable swept over an output period | 50.5% | 49.4% | 50.7% | output_driver_tb |
| ref_lost to clk_out low | 39.4 ps | | | output_driver_tb |
| Divider duty at 1.2 GHz | 50.1% | | | tspc_divider_tb |

The window figures come from the model bench's detector measurement, whose offset steps are about 2 ps, after the window clock chain's gate load was halved. The detector block bench measured the pulse limit and overlap before that change, which does not touch them. At ss with wire_scale 2 the window reaches 22.5 ps at T near 1290 ps, above the 20 ps design target and below the 24 ps at which output phases reach 40%. The receiver, pulse generator, latch, output driver and divider figures are from the block benches of the first loop, whose circuits have not changed since.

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
| `make signoff` | `signoff run signoff/halm.toml`, as CI runs it |

## 5. Sign-off

`signoff` is a tool the project needs: it runs the project's benches at the corners of signoff/halm.limits.toml and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Until then `signoff run signoff/halm.toml` ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which CI prints.

CI (`.ci/run`) installs its packages, runs `make test`, builds the model, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending and prints its wall and CPU time. Two whole runs of `.ci/run` on clean clones with an empty HOME, on the same benches, took 1583 and 1646 s on 8 cores and 164.5 and 181.3 CPU-minutes, and ended SIGNOFF OPEN; every bench took 10 to 25% more CPU time in the second run, with no change to the benches. The six loop runs are the longest part (16 to 23 CPU-minutes each), then the two mismatch runs (8 to 12 CPU-minutes each).

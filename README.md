# Halm

Halm is a delay-locked clock multiplier for the sampling clock of a high-speed ADC on ASAP7. It takes a 0.8 to 1.2 GHz reference and delivers four times that, 3.2 to 4.8 GHz, into a 20 fF sampler, from 0.7 V ±5% over -40 to 105 °C. A delay line of eight current-starved cells is locked to one reference period, and the eight tap edges are combined into the output, so jitter does not accumulate from one reference edge to the next.

The technique is the first-edge canceller. After every start the first reference edge is dropped, so tap 8 of edge k is compared with tap 0 of edge k+1. The band logic keeps each band inside 0.5T < Tmin < T < Tmax < 1.5T, so neither harmonic nor stuck lock can occur.

This is a pre-layout design on the kit's predictive models. Every analog block is a hand-written SPICE subcircuit in spice/.

## 1. Block diagram

The reference path, the loop and the output path are shown below.

```
 ref_pad -50R-> reference_receiver -ref-+--> tspc_divider ------> clk_logic (to the control logic)
                                        +--> activity_detector --> ref_lost
                                        v
                              first_edge_canceller <-- arm, ref_lost
                                        | line_in
   delay_line: dummy cell -tap0- 8 cells -tap1..tap8- dummy load cell     (band[3:0], vbn, vbp)
        tap0, tap8 -> first_edge_canceller -> ref_pd, fb_pd (identical gates and loads)
        ref_pd, fb_pd -> phase_detector -up, dn (cut off after 100 ps)-> charge_pump -> vctrl, loop_capacitor
        vctrl -> bias_generator -> vbn, vbp, pump bias, vmid, vlow, vhigh
        tap1..tap8 -> edge_combiner (8 pulse_generator, set_reset_latch) -> output_driver -> clk_out, 20 fF
```

The leaf blocks, one file each, are listed in the next table.

| Block | Topology |
|---|---|
| reference_receiver | Two-inverter chain, 0.35 fF input |
| first_edge_canceller | Falling-edge flip-flops opening the line gate, then the detector gates |
| delay_cell | Two current-starved inverters with bottom-plate switched shunt bands, idle-plate keepers and a full-swing tap buffer |
| bias_generator | Floor current plus a steered pair centred on vmid, mirrored to the line and the pump |
| phase_detector | Tri-state detector with a reset-delay cell, 100 ps pulse limit, sign and window samplers |
| charge_pump | Current steering with a replica branch, unity-gain buffer and up/down matching amplifier |
| loop_capacitor | 500 fF |
| pulse_generator | AND of the tap and its delayed inverse |
| set_reset_latch | Cross-coupled inverters with four set and four reset pull-downs |
| output_driver | Two falling-q flip-flops on the enable, AND gate, tapered buffer |
| activity_detector | Edge-discharged ramp recharged by a mirrored current |
| tspc_divider | Input buffer and two true single-phase-clock divide-by-2 stages |

The levels delay_line, edge_combiner and halm_top only instantiate leaves and carry their wire loads.

## 2. Results

Every figure below comes from the schematic: hand-written netlists with estimated wire loads, simulated in ngspice on the kit's BSIM-CMG models. None comes from a model or an extracted layout. The loop figures are from the loop bench in `signoff run signoff/halm.toml` (the run that CI repeats), at the typical corner (0.70 V, 25 °C) with a 1.2 GHz reference, and at wire_scale 2 for the wire-load rerun.

| Figure | tt | tt, wire loads doubled | Limit |
|---|---|---|---|
| Lock of the whole transistor loop (locked) | 1 | 1 | 1 |
| Static phase error, tap8(k) - tap0(k+1) | 0.91 ps | 0.64 ps | 10 ps |
| Largest change of the error a cycle, last 20 cycles | 0.27 ps | 0.33 ps | 0.5 ps for lock |
| Largest error, last 20 cycles | 1.02 ps | 1.57 ps | 24 ps for lock |
| Dropped first tap-0 edges | 1 | 1 | 1 |
| Error at the first comparison | 34.1 ps | 34.1 ps | about 30 ps by preset |
| Power in lock at 4.8 GHz | 3.12 mW | 3.16 mW | 20 mW |
| Output duty cycle | 50.7% | 50.8% | 48 to 52% (stretch) |
| vctrl in lock (vlow 0.20 V, vhigh 0.50 V) | 0.383 V | 0.385 V | vlow to vhigh |
| Band chosen by the window check | 8 | 8 | |
| Line gain near the preset | 0.96 ns/V | 0.96 ns/V | |
| CPU time, closed-loop run / whole bench | 1019 s / 1208 s | 986 s / 1170 s | |

The eight output intervals in lock at tt are 105.6, 103.3, 105.1, 103.0, 105.8, 103.5, 106.0 and 101.0 ps. The alternation of about 2.5 ps is the latch's rise and fall delay difference, which also sets the duty cycle. The eighth interval, which the static phase error shifts, is 2 to 5 ps shorter than the others. Its cause is not yet known, and the mismatch bench, which prints the spacing with no mismatch, is not written yet.

The lock transient of the same run is shown below (made by `make plots` from the bench's errors.txt with doc/plots/lock_transient.py). vctrl is sampled at each tap-0 edge, while the pump is active, so it carries about 1 mV of ripple.

![Lock transient at tt](doc/plots/lock_transient.png)

The closed-loop run takes 17 CPU-minutes at tt and at ss, under the 30 minutes at which the specification's two-run fallback would apply, so no fallback is used. At ff the bench stops at the window check before the closed-loop run, as described below.

At ss and ff the loop does not lock yet. At ss (band 2) the loop drives vctrl from 0.27 V to 0.17 V, below vlow, while tap 8 stays 30 to 58 ps late. At ff no band reaches one reference period at 1.2 GHz: band 15 gives 792 ps at vlow against 833 ps. Both are listed in signoff/pending with the other open items, and doc/failures/ holds a note on each design failure met so far.

The block benches in benches/blocks/ give the figures below, at tt unless stated (`make blocks`, run once per block outside CI).

| Block figure | Value | Bench |
|---|---|---|
| Detector up and dn overlap at zero offset | 33.8 ps (45.3 ps at ss, 25.9 ps at ff) | phase_detector_tb |
| Offsets at which window flips | +15.5 and -16.5 ps (23.5 ps at ss, 10.5 ps at ff) | phase_detector_tb |
| Pump pulse cut-off | 99 ps (165 ps at ss, 60 ps at ff) | phase_detector_tb |
| Pump current at vctrl 0.35 V | 72.1 µA | charge_pump_tb |
| Up and down mismatch at 0.2, 0.35 and 0.5 V | -1.9, -0.05 and +0.48% | charge_pump_tb |
| Canceller: dropped edges, tap0-to-ref_pd minus tap8-to-fb_pd | 1, 0.001 ps | first_edge_canceller_tb |
| Activity detector time-out | 5.45 ns (7.11 ns at ss, 3.96 ns at ff) | activity_detector_tb |
| Receiver delay, rise and fall | 18.8 and 19.4 ps | reference_receiver_tb |
| Pulse generator width | 25.8 ps (38.5 ps at ss, 17.9 ps at ff) | edge_combiner_tb |
| Output driver duty into 20 fF, 1.2 GHz | 50.5% | output_driver_tb |
| Narrowest pulse, enable swept over an output period | 50.5% of a period | output_driver_tb |
| ref_lost to clk_out low | 39.4 ps | output_driver_tb |
| Divider duty at 1.2 GHz | 50.1% | tspc_divider_tb |

Before the transistor loop, the loop was closed on behavioural stand-ins (`make loop-behavioural`, spice/behavioural/), which locks at tt with a final error of 0.24 ps. Blocks were then swapped in one at a time with `make loop-swap` at tt: the receiver, divider (before its input buffer was added), activity detector, loop capacitor, pulse generators, latch and output driver each closed the loop with a final error under 0.25 ps and exactly one dropped edge. The swap of the detector was started and stopped unfinished, and the canceller, line, bias and pump were not swapped singly, because the behavioural line, bias and pump share a bias code that the transistor blocks do not use. These four were first closed together in the whole transistor loop.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, which carries ngspice, the ASAP7 kit in $PDK_ROOT and `signoff`. Each installs the Debian packages it needs on first use.

| Command | What it runs |
|---|---|
| `make loop` | The main job: the whole transistor loop at the typical corner, through `signoff sim` |
| `make test` | The tests of the measurement code |

Other targets are `make loop-behavioural` (the loop closed on behavioural stand-ins in spice/behavioural/), `make loop-swap SWAP="block ..."` (the same with the named blocks as transistors), `make blocks CORNER=ss` (every block bench at one corner, outside CI), `make signoff` and `make plots`.

## 4. Sign-off

`signoff` is a tool the project needs: it runs the project's benches at the corners of signoff/halm.limits.toml and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Until then `signoff run signoff/halm.toml` ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which CI prints.

CI (`.ci/run`) installs its packages, runs `make test`, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending. The whole `signoff run` took 20 minutes of wall time on 8 cores (83 CPU-minutes), most of it the six loop runs side by side. A whole `.ci/run` on a clean clone with an empty HOME took 1243 s (21 minutes) on 8 cores and ended SIGNOFF OPEN.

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
| delay_cell | Two current-starved inverters with bottom-plate switched shunt bands and a full-swing tap buffer |
| bias_generator | Floor current plus a steered pair centred on vmid, mirrored to the line and the pump |
| phase_detector | Tri-state detector with a reset-delay cell, 100 ps pulse limit, sign and window samplers |
| charge_pump | Current steering with a replica branch, unity-gain buffer and up/down matching amplifier |
| loop_capacitor | 500 fF |
| pulse_generator | AND of the tap and its delayed inverse |
| set_reset_latch | Cross-coupled inverters with four set and four reset pull-downs |
| output_driver | Two falling-q flip-flops on the enable, AND gate, tapered buffer |
| activity_detector | Edge-discharged ramp recharged by a mirrored current |
| tspc_divider | Two true single-phase-clock divide-by-2 stages |

The levels delay_line, edge_combiner and halm_top only instantiate leaves and carry their wire loads.

## 2. Results

RESULTS_TABLE

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind, which carries ngspice, the ASAP7 kit in $PDK_ROOT and `signoff`. Each installs the Debian packages it needs on first use.

| Command | What it runs |
|---|---|
| `make loop` | The main job: the whole transistor loop at the typical corner, through `signoff sim` |
| `make test` | The tests of the measurement code |

Other targets are `make loop-behavioural` (the loop closed on behavioural stand-ins in spice/behavioural/), `make loop-swap SWAP="block ..."` (the same with the named blocks as transistors), `make blocks CORNER=ss` (every block bench at one corner, outside CI), `make signoff` and `make plots`.

## 4. Sign-off

`signoff` is a tool the project needs: it runs the project's benches at the corners of signoff/halm.limits.toml and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Until then `signoff run signoff/halm.toml` ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which CI prints.

CI (`.ci/run`) installs its packages, runs `make test`, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending. CI_TIME

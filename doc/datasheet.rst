===============================
Halm clock multiplier datasheet
===============================

1. Description
==============

Halm is a delay-locked clock multiplier for the sampling clock of a high-speed
ADC on ASAP7. It takes a 0.8 to 1.2 GHz reference and delivers four times that
frequency into a 20 fF sampler. The received reference runs down a line of
eight current-starved delay cells, and a charge pump sets the line's control
voltage until tap 8 lines up with the next reference edge at tap 0. The eight
tap edges then lie T/8 apart and are combined into the output, so jitter does
not accumulate from one reference edge to the next. After every start the
first-edge canceller drops the first reference edge, and the band logic keeps
each band inside 0.5T < Tmin < T < Tmax < 1.5T, so neither harmonic nor stuck
lock can occur. The analog blocks are hand-written SPICE subcircuits and the
control logic is SystemVerilog.

The blocks are listed in the next table.

=====================  =============================================================
Block                  Function
=====================  =============================================================
reference_receiver     Two-inverter buffer of the reference pad
first_edge_canceller   Line gate that drops the first edge, and the detector gates
delay_cell             Current-starved cell with four switched shunt-capacitor bands
bias_generator         Line and pump bias in four coarse steps, preset levels
phase_detector         Tri-state detector with pulse limit, sign and window samplers
charge_pump            Current steering pump with an up and down matching amplifier
loop_capacitor         Fixed part plus four units switched with the band
pulse_generator        Pulse on each tap edge (eight)
set_reset_latch        Odd taps set and even taps reset the output latch
output_driver          Glitch-free enable gate and tapered buffer
activity_detector      Raises ref_lost when reference edges stop
tspc_divider           Reference divided by four for the logic clock
halm_logic             Start-up sequencer, band search, lock detector and registers
=====================  =============================================================

2. Pins
=======

The pins of the IP are listed in the next table. Logic levels swing from vss to
vdd.

================  =========  ===============================================================
Pin               Direction  Function and level
================  =========  ===============================================================
ref_pad           input      Reference clock, 0.8 to 1.2 GHz, full swing
clk_out           output     Sampling clock at four times the reference, low while disabled
rst_n             input      Reset, active low, asserted asynchronously, also resets the divider
en                input      Bias enable, active high, tied to vdd in the loop and tuning benches
clk_logic         output     Reference divided by four, clock of the register port
reg_addr[2:0]     input      Register address, sampled on the rising edge of clk_logic
reg_wdata[7:0]    input      Write data, sampled on the rising edge of clk_logic
reg_we            input      Write enable, sampled on the rising edge of clk_logic
reg_rdata[7:0]    output     Contents of the addressed register, combinational from reg_addr
lock              output     High while the loop is locked and the output is enabled
cal_fail          output     High when calibration has failed, with the output gated
vdd               supply     0.7 V
vss               ground
================  =========  ===============================================================

The nets between the analog top level and the logic (coarse[1:0], band[3:0],
fine[5:0], preset_mid, preset_fast, preset_slow, pump_en, arm, out_en, late,
window, ref_lost, drift_low and drift_high) stay inside the IP. Each of them
carries a 1 fF wire load.

3. Register map
===============

The registers are written on the rising edge of clk_logic while reg_we is
high, and are reset by rst_n alone, so they keep their contents through a
reference loss. Writes land from the third rising edge of clk_logic after
rst_n is released, once the register block's reset synchroniser has let go.
No write can land while the reference is stopped, because clk_logic stops
with it. Unused bits read 0, and addresses 6 and 7 read 0.

The fields are listed in the next table (RW read and write, RO read only, W1C
read and cleared by writing 1).

=======  ========  =====  ===========  ======  =====  ===========================================================
Address  Register  Bits   Field        Access  Reset  Function
=======  ========  =====  ===========  ======  =====  ===========================================================
0        control   [0]    enable       RW      0      Starts the sequencer, a write of 0 stops it
0        control   [1]    override     RW      0      Uses the code register, window-checked, instead of the search
0        control   [2]    bypass       RW      0      Uses the code register with no search or check (characterisation)
0        control   [3]    tracking     RW      1      Lets the fine code follow drift in lock
1        code      [3:0]  band         RW      0      Capacitor band of the override
1        code      [5:4]  coarse       RW      0      Coarse step of the override
2        lock      [4:0]  lock_count   RW      16     Window-high logic cycles that declare lock, values below 4 act as 4
3        status    [0]    lock         RO      0      Loop locked, output enabled
3        status    [1]    cal_fail     RO      0      Calibration failed, output gated
3        status    [2]    searching    RO      0      A band-search or window-check trial is running
3        status    [3]    lost_seen    W1C     0      The reference was lost since the last clear
3        status    [4]    track_limit  W1C     0      Tracking asked for a step beyond fine code 0 or 63
4        chosen    [3:0]  band         RO      8      Band applied to the analog blocks
4        chosen    [5:4]  coarse       RO      3      Coarse step applied to the analog blocks
5        fine      [5:0]  fine         RO      32     Fine code applied to the bias generator
=======  ========  =====  ===========  ======  =====  ===========================================================

The status bits lock, cal_fail and searching belong to the sequencer and are
cleared by a reference loss as well as by rst_n. lost_seen is set once
clk_logic runs again after a loss, and a set wins over a clear written in the
same cycle, and track_limit likewise. The chosen code is held through a loss
and changes only when the sequencer applies a new code. The fine code is kept
through a loss of lock and a lost reference, so the search that follows runs on
a settled line. It returns to 32 on rst_n and on the first logic clock with
both enable and pump_en low, so a new enable starts from the middle code.

Bypass applies a code without the window check. Such a code can lock at twice
the reference period, so bypass is meant for characterisation only. An
overridden code is window-checked like a searched one, and one that fails the
check sets cal_fail with the output gated.

4. Operating conditions
=======================

Halm is specified under the conditions in the next table.

=========================  ========  =======  =======  =====
Parameter                  Minimum   Typical  Maximum  Unit
=========================  ========  =======  =======  =====
Reference frequency        0.8                1.2      GHz
Output frequency           3.2                4.8      GHz
Supply vdd                 0.665     0.70     0.735    V
Temperature                -40       25       105      °C
Sampler load on clk_out              20                fF
=========================  ========  =======  =======  =====

Resistors and capacitors are ideal because ASAP7 has none, and they spread by
±20% over the corners through res_scale and cap_scale.

The three sign-off corners are listed in the next table.

======  =======  ========  ===========  =========  =========
Corner  Process  vdd (V)   Temperature  res_scale  cap_scale
======  =======  ========  ===========  =========  =========
tt      tt       0.700     25 °C        1.0        1.0
ss      ss       0.665     105 °C       1.2        1.2
ff      ff       0.735     -40 °C       0.8        0.8
======  =======  ========  ===========  =========  =========

Every net carries an estimated wire load, a capacitor to vss of the value in
the next table times cap_scale and wire_scale. wire_scale is 1, and 2 on the
rows that double every wire load in place of a drawn layout.

===============================================  =======
Net                                              Load
===============================================  =======
Any net inside a block                           0.15 fF
Taps, line_in, ref_pd, fb_pd                     1.0 fF
Reference distribution, vctrl, vbn, vbp          2.0 fF
Latch output, nets between logic and analog      1.0 fF
clk_out, beside the sampler                      2.0 fF
===============================================  =======

Mismatch is a Gaussian threshold offset on every transistor, 20 mV divided by
the square root of its fin count, drawn from ten named fixed seeds at ss (and
at ff for the lock window). A seed draws the same offsets in the offset and
mismatch benches, and each seed's deterministic jitter is taken with its line
set to T plus that seed's own settled phase error.

5. Specification rows
=====================

No analog block is drawn on ASAP7. Every analog figure below is from the
schematic (hand-written netlists with estimated wire loads, simulated in
ngspice on the kit's BSIM-CMG models), none is from an extracted layout, and
the rows with wire_scale 2 stand in for the layout step. Figures of the model
come from the C++ loop model around the Verilated logic, fitted to block
benches run at the same corner. The logic rows come from the RTL (the logic
bench around the model, and the reset test in Icarus), and the flow rows from
the logic routed by the stock OpenROAD flow. The logic and flow rows run once
and are filed under tt.

Random jitter is an estimate from .noise at the bias points of the cycle and
from impulse sensitivities measured with small charge kicks, because ngspice
devices are silent in transient. The estimate leaves out some sources, as the
pending entry noise_sources below states.

The reference-loss rows of the gate bench come from its CI case set (power-up
with the latch output high, three missing edges at ss and ff, and a 20 ns
stop held low with its return, whose relock is awaited at ss), and those of
the model from every stop and missing-edge case at every corner
(doc/reference_loss.rst and the README, section 3.7). The hold runs from the
last reference edge to the last clk_out edge before the new out_en, and any
clk_out edge between the rise of ref_lost and the relock fails loss_hold. The
narrowest pulse counts every phase of clk_out, whatever out_en does. At ff
the gate bench runs at a 2 ps step on Gear's rule, where the trapezoidal rule
stalled. The whole case set also ran
on transistors outside CI, on 2026-12-21 with make gate-sweep, every case at
tt and ss and every case but the two 1 us stops at ff, before the detector,
canceller and pump were sized for matching and the tap buffers widened. Its
worst figures were a hold of 1.32 periods and a narrowest enabled phase of
44.08% (schematic).

The static phase error of the transistor loop is the largest magnitude of the
settled errors fitted to the acquisition and to the two period steps, and of
the last reading, and it is given once the second step has settled, that is,
once less than 0.2 ps of its fitted decay remains. The runs with doubled wire
loads hold vctrl at their start until pump_en and fit their one part from
its largest error. In the two-core .ci/run of 8e83406 they gave 1.40, 0.35
and 0.53 ps at tt, ss and ff with doubled loads (schematic).
The mismatch bench with doubled loads stopped in a seed's line run, so
det_jitter_wire2 has no value either (README, sections 3.1 and 3.4). With that
run's correction taken back (c3b4d49), the bench alone gave 3.83 ps at ss with
doubled loads (schematic).

The project's own rows of signoff/halm.toml (canceller_edges, pump_match,
pump_compliance, bias_drift, bias_supply, fine_step_low, fine_step_high,
restart_out_en, restart_relock and restart_cal_fail) are not in the tables
below, which doc/datasheet.py builds from signoff/halm.limits.toml alone. The
README gives their figures in sections 3.3, 3.6 and 3.11, and in section 5
those of the bias rows that failed in the .ci/run of 70d0910.

.. include:: datasheet_rows.rst

6. Integration notes
====================

6.1 Reference input
-------------------

ref_pad drives the reference receiver, a two-inverter buffer with a 0.35 fF
input and a 2 fF wire load at the pad. The loop bench drives it at 50% duty
with 30 ps edges through 50 Ω. The receiver delay is 18.8 ps rising and
19.4 ps falling at tt (reference_receiver_tb, schematic). Any frequency in the
range can be applied, because the band search picks the code for the
reference present at each start.

6.2 Supply
----------

vdd feeds the whole IP. The bias generator holds a resistor at a fixed fraction
of vdd, so its reference current follows the supply and a starved cell's delay
follows R·C. At a fixed vctrl the line delay moves 0.024%/mV at tt, 0.111%/mV
at ss and 0.058%/mV at ff (tuning bench, worst code, schematic, .ci/run of
70d0910). The supply
bench holds vctrl and applies 7 mV peak to peak at 100 MHz, and meets the
stretch row supply_jitter at tt with 5.21 ps (.ci/run of 70d0910, schematic).
Power in lock at 4.8 GHz is given by the row power at tt. The loop bench gives
3.01 mW at ss and 4.83 mW at ff in the .ci/run of 70d0910 (schematic).

Slower drift of supply and temperature is tracked in lock. The drift monitor
compares vctrl with vqlow and vqhigh, a quarter of the span inside vlow and
vhigh, and the logic moves the fine code one step of 0.29 to 0.51% of the line
delay at a time (tuning bench, .ci/run of 70d0910, schematic), each
step reaching the line as a ramp with a time constant of 128 to 479 ns
(bias_fine_tb with scripts/ngrun on 2026-12-21, schematic). One step in 40
logic cycles lets tracking follow about 2% of the delay a microsecond, a figure
worked out from those steps and not simulated. In the model's drift runs
(linear ramps of 20 µs between the four corners of 0.665 to 0.735 V and -40 to
105 °C, .ci/run of 70d0910) no run lowered out_en or restarted the
search, and vctrl stayed at least 16.0% of the span from vlow and vhigh (rows
drift_hold and drift_margin, model). At either end of the fine code track_limit is
set, and software can schedule a new calibration.

Pulling en low turns off the bias generator (vbp to vdd, vbn to vss, pump bias
off). After en and the supply are up, the bias settles within 1% in 4.9 ns at
tt on the worst coarse step (bias_generator_start_tb, schematic, run at tt
alone on the present bias generator).

6.3 Sampler load
----------------

clk_out drives the 20 fF sampler through a tapered buffer. The loop,
mismatch and output driver benches load it with 20 fF, and halm_top adds a
2 fF wire load. No other load has been simulated. The eight output intervals
alternate by 2 to 5 ps because the latch's rise and fall delays differ, which
also sets the duty cycle (loop bench at tt, ss and ff, schematic). The enable gate opens only while the latch output is low, so
the first pulse after out_en rises is whole. With out_en swept across an
output period the narrowest pulse is 50.5% of a period at tt, 49.4% at ss and
50.7% at ff (output_driver_tb, schematic).

6.4 Start-up
------------

The IP is started by the steps below.

1. Apply vdd with en high and the reference running, with rst_n low.
2. Release rst_n. The divider starts, and clk_logic runs at a quarter of the
   reference frequency.
3. Optionally write the lock count (address 2), and for an override the code
   (address 1).
4. Write 0x01 to control (address 0) for a search, or 0x03 for an override.
5. Wait for lock (status bit 0) or cal_fail (status bit 1).

After enable the sequencer finds the coarse step, binary-searches the sixteen
bands at vmid and checks the chosen band at vhigh and vlow, at 11 logic cycles
a trial. It then presets vctrl to vmid, re-arms the canceller and raises
pump_en. Lock is declared after lock_count consecutive logic cycles with
window high, and out_en and lock then rise. If lock is not declared within
256 logic cycles the search runs once more, and a second time-out sets
cal_fail. The lock time from reset release is given by the row lock_time
(model, worst over the 64-point start grid at each of 0.8, 1.0 and 1.2 GHz).
On transistors the loop bench, which bypasses the search and sets a lock count
of 4, raises out_en 9, 11 and 6 logic cycles after pump_en at tt, ss and ff
(schematic, .ci/run of 70d0910).

Four consecutive logic cycles with window low declare loss of lock, which
lowers out_en and restarts the search. A write of 0 to enable stops the loop.
In every stop out_en and lock fall first, and arm, pump_en and the code hold
for two more logic cycles so that the output driver has closed before the
line drains. cal_fail is held until the next start or a reference loss.

6.5 Reference loss
------------------

A single missing reference edge costs one pump pulse, which the detector cuts
off about T/8 after it rises, and the pairing of tap 8 with tap 0 recovers by
itself. The activity detector raises ref_lost after 3 to 9 ns without edges
(measured 5.45 ns at tt, 7.11 ns at ss and 3.96 ns at ff, activity_detector_tb,
schematic). ref_lost then resets the sequencer, disarms the canceller, holds
the phase detector in reset and forces clk_out low, 39.4 ps after ref_lost
rises at tt (output_driver_tb, schematic). The line drains and the latch
rests low.

When edges return, ref_lost falls and the logic leaves reset two logic cycles
later. It starts again with the band search, with the window check of an
override, or straight with the closed loop when bypass is set, and the first
edge is dropped again. The registers, including the code, keep their
contents, and lost_seen reads 1 until it is cleared. clk_out is held low
within about one reference period of the last edge, because the line drains
before ref_lost rises, and it stays low until out_en rises again after the
relock. Every output phase through the loss cases, whether out_en is high or
not, stays above 42% of an output period (rows loss_hold and loss_pulse,
section 5).

7. Plots
========

7.1 Tuning curves
-----------------

The tuning curves give the output frequency 4/D against vctrl for every
coarse step and band, from the tuning bench at tt, ss and ff on the schematic.
The dashed lines mark 3.2 and 4.8 GHz and the dotted lines vlow and vhigh.

.. figure:: plots/tuning_curves.png

   Tuning curves, tuning bench, schematic

7.2 Lock transient
------------------

The lock transient shows the phase error tap8(k) - tap0(k+1) after the
logic's vmid preset and through the two 12 ps period steps in lock, from the
loop bench at tt on the schematic in the .ci/run of 70d0910, with the model
on the same steps.

.. figure:: plots/lock_transient.png

   Lock transient at tt, loop bench, schematic

7.3 Phase noise
---------------

The phase noise of clk_out at 4.8 GHz is shown by source, from the noise
bench at tt on the schematic. It is an estimate from charge kicks and .noise,
not a noise transient.

.. figure:: plots/phase_noise.png

   Phase noise estimate at tt, noise bench, schematic

7.4 Wire loads
--------------

The wire-load plot compares the margins of the range, static phase and
deterministic jitter rows, as a share of their limits, at wire_scale 1 and 2.
It is made by doc/wire_loads.py from the values of the sign-off runs on the
schematic. The plot is that of the two-core .ci/run of 8e83406.

.. figure:: plots/wire_loads.png

   Margins with every wire load doubled, schematic

7.5 Routed logic
----------------

The routed layout of halm_logic after the stock OpenROAD flow on ASAP7
standard cells is shown in doc/plots/routed_logic.png.

.. figure:: plots/routed_logic.png

   Routed logic, OpenROAD flow

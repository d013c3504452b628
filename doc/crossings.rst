======================
Halm crossing corners
======================

1. Corners
==========

The CI corners pair slow transistors with the hot die and fast transistors with
the cold one. The crossings run the block benches and the tuning bench at the
pairings that CI leaves out: slow transistors on a cold die, fast transistors
on a hot die at the low supply, and typical transistors with every resistor and
capacitor 20% above or below nominal. ss_cold and ff_hot keep the passive
scales of their CI corners, and wire_scale is 1 throughout. The
crossings are not sign-off corners. The specification's rows are judged by
signoff at the CI corners alone, and the figures below are read only against
the block targets of the architecture (Halm architecture, section 4).

The crossings are listed in the next table.

==========  ===========  =======  ===========  =====================  =================
Corner      Transistors  vdd (V)  Temperature  res_scale, cap_scale   Nearest CI corner
==========  ===========  =======  ===========  =====================  =================
ss_cold     ss           0.665    -40 °C       1.2                    ss
ff_hot      ff           0.665    105 °C       0.8                    ff
tt_rc_high  tt           0.70     25 °C        1.2                    tt
tt_rc_low   tt           0.70     25 °C        0.8                    tt
==========  ===========  =======  ===========  =====================  =================

The table is benches/crossings/corners.toml. scripts/ngrun reads it for any
corner name that the locked limits file lacks, so ``scripts/ngrun ss_cold
DECK`` runs a block bench at a crossing, while tt, ss and ff still come from
the limits file alone.

2. Running
==========

``make crossings`` runs every block bench in benches/blocks through
scripts/ngrun, and the tuning bench, at each crossing and then at the nearest
CI corners, with one ngspice process at a time. It is not part of CI. The
tuning bench is given the environment that signoff gives a command bench
(corner header, netlist of its cells, corner name, process, supply, temperature
and scales), and its two parallel ngspice runs are reduced to one. Every log is
written under build/crossings/. The target collects the figures as the benches
print them and judges none of them. build/crossings/summary.md lists each run
with its status and CPU time, the failure messages, every figure that one
corner printed and another did not, the lines with pass or fail words, and
every printed figure. ``benches/crossings/crossings.py --resume`` continues a
stopped run, and ``--summary`` rewrites the summary from the saved runs.

The run reported here started at Mon Dec 21 06:47:52 UTC 2026 (``date -u``)
with ``make crossings`` in the project root. The phase detector bench alone
took 62 CPU-minutes at ss_cold, so the run was stopped once ss_cold was
complete and continued with the commands below, in this order, from the
project root. QUICK stands for every block bench except phase_detector_tb,
delay_line_tb and bias_generator_start_tb.

.. code-block:: sh

   /usr/bin/python3 benches/crossings/crossings.py --resume --nearest --out build/crossings \
       --corners ff_hot tt_rc_high tt_rc_low --decks QUICK delay_line_tb bias_generator_start_tb
   /usr/bin/python3 benches/crossings/crossings.py --resume --nearest --out build/crossings \
       --corners tt_rc_high tt_rc_low --decks QUICK
   /usr/bin/python3 benches/crossings/crossings.py --resume --nearest --out build/crossings \
       --no-tuning --corners tt_rc_high tt_rc_low --decks delay_line_tb
   /usr/bin/python3 benches/crossings/crossings.py --summary --nearest --out build/crossings

The first of these was stopped when ff_hot was complete. The runs took
185 CPU-minutes in all, as the next table shows. The benches left out
for time are marked as not run in the tables. They are phase_detector_tb at
ff_hot, tt_rc_high and tt_rc_low, and bias_generator_start_tb at tt_rc_high
and tt_rc_low. No CI corner was run, so the tables carry no column for tt, ss
or ff.

==========  ====  ===========  ===========
Corner      Runs  Failed runs  CPU-minutes
==========  ====  ===========  ===========
ss_cold     19    5            97.0
ff_hot      18    1            31.7
tt_rc_high  17    1            28.9
tt_rc_low   17    1            27.0
all         71    8            184.7
==========  ====  ===========  ===========

3. Figures
==========

Each table gives a bench's main figures at the four crossings, as printed by
the bench with its own figure names and units, rounded to four digits. A value
marked (failed run) was printed by a run that later aborted, and it can be
stale, because a failed measurement keeps its old value. The summary file
holds every other printed figure.

3.1 Tuning
----------

The tuning bench's range and band figures are given in the next table.

=========================  =======  ======  ==========  =========
Figure                     ss_cold  ff_hot  tt_rc_high  tt_rc_low
=========================  =======  ======  ==========  =========
fout_low_ghz               failed   2.053   1.255       1.822
fout_high_ghz              failed   12.06   8.487       11.43
overlap_min_pct            failed   14.64   16.05       16.56
window_ratio_max           failed   1.379   1.356       1.353
coarse_overlap_min_pct     failed   122.1   146.3       130.4
coarse_span_min            failed   2.988   3.369       3.141
line_disagreement_max_pct  failed   1.853   1.296       1.712
=========================  =======  ======  ==========  =========

3.2 Delay line
--------------

The line delay from tap 0 to tap 8 at the two ends of the range is given in
the next table (delay_line_range_tb, in seconds). Band 0 is on the fastest
coarse step at vhigh and band 15 on the slowest at vlow.

======================  ======================  ======================  ======================  ======================
Figure                  ss_cold                 ff_hot                  tt_rc_high              tt_rc_low
======================  ======================  ======================  ======================  ======================
delay_band0_at_(vhigh)  6.253e-10 (failed run)  3.341e-10 (failed run)  4.739e-10 (failed run)  3.526e-10 (failed run)
delay_band15_at_(vlow)  4.538e-09 (failed run)  1.974e-09 (failed run)  3.211e-09 (failed run)  2.223e-09 (failed run)
======================  ======================  ======================  ======================  ======================

The line gain, loop gain and power at 1.2 GHz are given in the next table
(delay_line_tb).

==============  =======================  ========  ==========  =========
Figure          ss_cold                  ff_hot    tt_rc_high  tt_rc_low
==============  =======================  ========  ==========  =========
lock_band       2 (failed run)           13        5           11
kdl_vmid        -1.629e-08 (failed run)  1.18e-09  1.307e-09   1.309e-09
loop_gain_vmid  -1.089 (failed run)      0.1183    0.1243      0.1246
line_power_1g2  0.001685 (failed run)    0.002586  0.002479    0.002454
bias_power_1g2  0.0007148 (failed run)   0.001068  0.0009078   0.001117
==============  =======================  ========  ==========  =========

3.3 Bias generator
------------------

The ladder levels and bias currents are given in the next table
(bias_generator_tb, in volts, amperes and watts).

=============  =========  =========  ==========  =========
Figure         ss_cold    ff_hot     tt_rc_high  tt_rc_low
=============  =========  =========  ==========  =========
vlow           0.2394     0.2394     0.252       0.252
vmid           0.3325     0.3325     0.35        0.35
vhigh          0.4256     0.4256     0.448       0.448
icp_sink_c0    1.523e-05  2.454e-05  2.26e-05    2.26e-05
icp_sink_c3    3.659e-05  5.479e-05  5.215e-05   5.215e-05
bias_power_l2  0.0006841  0.001041   0.0008899   0.001094
=============  =========  =========  ==========  =========

The start-up, enable and preset settling times are given in the next table
(bias_generator_start_tb, in seconds and ohms).

=========================  ======================  =========  ==========  =========
Figure                     ss_cold                 ff_hot     tt_rc_high  tt_rc_low
=========================  ======================  =========  ==========  =========
power_up_settle_c3_vbn     3.681e-09 (failed run)  2.843e-09  not run     not run
thevenin_ohm_vmid          300 (failed run)        200        not run     not run
enable_settle_c0_vbn       failed                  2.387e-09  not run     not run
tau_b_c0_vrepn             failed                  6.718e-10  not run     not run
preset_settle_vmid_from_0  5.759e-09 (failed run)  2.556e-09  not run     not run
=========================  ======================  =========  ==========  =========

3.4 Charge pump and loop capacitor
----------------------------------

The pump's compliance at 75 µA is given in the next table (charge_pump_tb).

==========================  =======  ======  ==========  =========
Figure                      ss_cold  ff_hot  tt_rc_high  tt_rc_low
==========================  =======  ======  ==========  =========
icp 75u range_low_v         0.1275   0.155   0.1425      0.1425
icp 75u range_high_v        0.5325   0.52    0.56        0.56
icp 75u worst_up_pct        1.332    1.779   1.409       1.409
icp 75u worst_dn_pct        1.335    1.816   1.452       1.452
icp 75u worst_mismatch_pct  0.0848   0.1397  0.0436      0.0436
compliance_failures         0        0       0           0
==========================  =======  ======  ==========  =========

The net pump charge a cycle for a +30 ps and a -30 ps phase error is given in
the next table, for the pump alone (charge_pump_charge_tb) and with its bias
(charge_pump_bias_tb).

=======================  =======  ======  ==========  =========
Figure                   ss_cold  ff_hot  tt_rc_high  tt_rc_low
=======================  =======  ======  ==========  =========
charge_mean_fc (+30 ps)  2.028    2.115   2.14        2.09
charge_mean_fc (-30 ps)  -1.972   -1.913  -2          -1.911
=======================  =======  ======  ==========  =========

=======================  =======  ======  ==========  =========
Figure                   ss_cold  ff_hot  tt_rc_high  tt_rc_low
=======================  =======  ======  ==========  =========
charge_mean_fc (+30 ps)  0.8896   1.314   1.281       1.272
charge_mean_fc (-30 ps)  -0.8471  -1.052  -1.16       -1.114
=======================  =======  ======  ==========  =========

Leakage, trim settling and the preset error are given in the next table.

========================  ========  ======  ==========  =========
Figure                    ss_cold   ff_hot  tt_rc_high  tt_rc_low
========================  ========  ======  ==========  =========
hold_leak_worst_na        0.0723    2.398   0.1405      0.1405
idle_leak_na              0.008355  28.66   0.6725      0.672
trim_overshoot_worst_pct  5.564     18.43   8.936       16.17
trim_settle_worst_ns      3.382     3.512   2.922       2.964
preset_worst_error_mv     0.0554    0.0003  0.014       1.11e-13
========================  ========  ======  ==========  =========

3.5 Phase detector and canceller
--------------------------------

The detector's pulse limit, overlap, window and late thresholds are given in
the next table (phase_detector_tb) at the shortest and longest reference
period.

==============================  =======  =======  ==========  =========
Figure                          ss_cold  ff_hot   tt_rc_high  tt_rc_low
==============================  =======  =======  ==========  =========
limit_up_ratio (T 833 ps)       0.9977   not run  not run     not run
limit_dn_ratio (T 833 ps)       0.995    not run  not run     not run
overlap_ps (T 833 ps)           43.52    not run  not run     not run
window_flip_pos_ps (T 833 ps)   13.5     not run  not run     not run
d_late_ps (T 833 ps)            2.5      not run  not run     not run
limit_up_ratio (T 1250 ps)      0.9825   not run  not run     not run
limit_dn_ratio (T 1250 ps)      0.9807   not run  not run     not run
overlap_ps (T 1250 ps)          43.54    not run  not run     not run
window_flip_pos_ps (T 1250 ps)  18.5     not run  not run     not run
d_late_ps (T 1250 ps)           2.5      not run  not run     not run
==============================  =======  =======  ==========  =========

The canceller's figures are given in the next table (first_edge_canceller_tb).

=================================  =======  ======  ==========  =========
Figure                             ss_cold  ff_hot  tt_rc_high  tt_rc_low
=================================  =======  ======  ==========  =========
dropped_tap0_edges                 1        1       1           1
first_fb_pd_minus_first_ref_pd_ps  0        0       0           0
tap0_to_ref_pd_ps                  19.67    12.18   16.16       12.91
gate_mismatch_rise_ps              0        0.001   0.001       0.001
=================================  =======  ======  ==========  =========

3.6 Activity detector, combiner, driver, receiver and divider
-------------------------------------------------------------

The activity detector's figures are given in the next table
(activity_detector_tb).

===============  =======  ======  ==========  =========
Figure           ss_cold  ff_hot  tt_rc_high  tt_rc_low
===============  =======  ======  ==========  =========
timeout_high_ns  5.597    6.375   5.495       5.403
timeout_low_ns   5.59     6.35    5.48        5.384
release_high_ps  84.89    73.16   77.14       71.59
return_high_ps   89.04    79.79   81.73       75.53
power_up_ps      1002     626.3   834.3       809.8
===============  =======  ======  ==========  =========

The edge combiner's figures at T = 833 ps are given in the next table
(edge_combiner_tb).

==========================  =======  ======  ==========  =========
Figure                      ss_cold  ff_hot  tt_rc_high  tt_rc_low
==========================  =======  ======  ==========  =========
set1_width_ps_t833          32.16    23.28   27.92       23.59
q_high_pct_after_tap1_t833  48.89    49.1    49.01       49.08
clear_to_q_low_ps_t833      16.31    11.1    13.87       11.7
rearm_to_q_rise_ps_t833     78.16    70.28   74.05       71.08
==========================  =======  ======  ==========  =========

The output driver's figures at T = 833 ps are given in the next table
(output_driver_tb).

=========================  =======  ======  ==========  =========
Figure                     ss_cold  ff_hot  tt_rc_high  tt_rc_low
=========================  =======  ======  ==========  =========
duty_pct_t833              failed   50.37   50.56       50.52
rise_20_80_ps_t833         failed   17.13   19.56       18.88
sweep_narrowest_pct_t833   failed   50.35   50.54       50.5
return_narrowest_pct_t833  failed   50.37   50.56       50.52
runts_t833                 failed   0       0           0
loss_to_low_ps_t833        failed   35.73   41.02       37.88
=========================  =======  ======  ==========  =========

The reference receiver's and the divider's figures are given in the next
table (reference_receiver_tb and tspc_divider_tb).

==================  =======  =======  ==========  =========
Figure              ss_cold  ff_hot   tt_rc_high  tt_rc_low
==================  =======  =======  ==========  =========
delay_rise_ps       23.08    17.01    19.48       18.09
delay_fall_ps       23.44    17.66    20.01       18.72
duty_shift_1g2_pct  0.04403  0.07814  0.06317     0.07623
input_cap_ff        0.3013   0.4001   0.3488      0.3487
division_1g2        4        4        4           4
duty_1g2_pct        50.21    50.1     50.18       50.11
division_0g8        4        4        4           4
duty_0g8_pct        50.14    50.07    50.12       50.08
==================  =======  =======  ==========  =========

4. Failures
===========

No figure printed by a completed run lies outside a block target of the
architecture. The tuning figures at ff_hot, tt_rc_high and tt_rc_low meet the
range, band overlap, band ratio and coarse step targets, the ss_cold detector
meets the overlap, pulse limit and window targets, and every activity detector
time-out lies between 3 and 9 ns. The loop gain at vmid (0.118 to 0.125) lies
inside its 0.04 to 0.15 target at ff_hot and both tt crossings, with the line
drawing at most 2.59 mW at 1.2 GHz. The delay_line_range_tb delays at ss_cold
(625.3 ps at band 0 and vhigh, 4538 ps at band 15 and vlow) place 4/T at 6.40
and 0.88 GHz, beyond both ends of the range target, but that run is counted
as failed for the reason given below.

One figure is missing from a completed run. At tt_rc_high the output driver
bench counted 51 rising edges of clk_out in its enable-sweep window at
T = 1250 ps, where the other crossings counted 52, so its per-pulse
measurements (pulse_rise and pulse_fall) stop one short. The narrowest pulse
(50.36%) and the runt count (0) of that sweep show no short pulse. Whether an
edge moved across the window's fixed end or a whole pulse was dropped was not
checked.

The failed runs are listed in the next table with what each means for the
design.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Bench
     - Corner
     - Failure
     - Meaning for the design
   * - tuning
     - ss_cold
     - The whole-line check at coarse step 3, band 15 found no DC operating
       point after the single-cell curves had completed, and the bench
       stopped before printing a figure.
     - Range, band overlap, band ratio and coarse step figures are
       unmeasured at ss_cold. delay_line_range_tb gives the range ends only.
   * - bias_generator_start_tb
     - ss_cold
     - No DC operating point for the enable-step and bias-lag runs (node
       xbias.vgate). Power-up, level resistance and preset figures were
       printed before.
     - Enable settling and the bias lag are unmeasured at ss_cold.
   * - delay_line_tb
     - ss_cold
     - No DC operating point in 29 of its transients (node line_in). 27 of
       the 80 band delays print as 0, and kdl_vmid and loop_gain_vmid come
       out negative from those failed measurements.
     - Line gain, loop gain and line power are unmeasured at ss_cold.
   * - output_driver_tb
     - ss_cold
     - No DC operating point (node tap1), and no figure was printed.
     - Output duty, the enable sweep and the response to ref_lost are
       unmeasured at ss_cold. edge_combiner_tb, which holds the same pulse
       generators, latch and driver, completed there.
   * - delay_line_range_tb
     - all four
     - Each band-15 transient stops at its end time (6.4 ns) with a time step
       too small, after the delays have been measured, and scripts/ngrun
       counts the abort.
     - None known. The printed delays come from waveforms that reach the end
       time, but the run is counted as failed until the deck ends cleanly.

Every other failure at ss_cold is a DC operating point that did not converge,
with gmin stepping, source stepping and the transient start all failing, so the
analysis that follows never ran. The same class of failure at ff (-40 °C) led
the detector, canceller and combiner benches to start from a ramped transient,
from uic or from a node set. The power-up transients of the same bias generator and
line settled at ss_cold in bias_generator_start_tb, and the single-cell runs of
the tuning bench, which start from node sets, completed there. This points at
the solver's start rather than at the circuit, but the blocks concerned remain
unverified at ss_cold until the benches start there without a DC solution.

The largest moves among completed runs are in the pump and the capacitor
leakage at ff_hot (2.40 nA hold leakage and 28.7 nA idle capacitor leakage,
against 0.14 and 0.67 nA at tt_rc_high) and in the pump trim overshoot, which
reaches 18.4% at ff_hot and 16.2% at tt_rc_low. Neither has a block target.

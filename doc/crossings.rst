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
with its status, its CPU time and the time its bench printed, the failure
messages, every figure that one corner printed and another did not, the lines
with pass or fail words, and every printed figure.
``benches/crossings/crossings.py --resume`` continues a stopped run, and
``--summary`` rewrites the summary from the saved runs. ``--decks`` given no
names leaves every block bench out, so the tuning bench can be run alone.

2.1 Printed time
----------------

Every block bench prints the time that ngspice reports at its end. A bench with
a control section prints it with ``rusage``, and the three without one
(activity_detector_tb, reference_receiver_tb and tspc_divider_tb) end with the
report that ngspice prints after a batch run. bias_generator_tb,
edge_combiner_tb, output_driver_tb and phase_detector_tb print
``rusage totalcputime``, which covers the whole process. The other benches
print ``rusage time``, the analysis time of the circuit, which a ``reset``
clears. In a bench that resets between its cases it covers only the cases after
the last reset, so charge_pump_tb, charge_pump_charge_tb, charge_pump_bias_tb,
charge_pump_trim_tb and preset_tb printed 6 to 54% of their CPU time at tt, ss
and ff. The ngspice installed here reports wall-clock seconds under both names
(with a second process on the same core, a run of 1.2 CPU-seconds printed
2.8 s). Since 14:48 UTC on Mon Dec 21 2026 (commit 1d452e9) scripts/ngrun
appends the user and system CPU time of ngspice to every log, and the summary
takes that line where there is one. The CPU times in this document are those
that crossings.py measures, the user and system time of the processes of each
run, and the summary gives the printed time beside them (printed_s).

2.2 First run
-------------

The first run started at Mon Dec 21 06:47:52 UTC 2026 (``date -u``) with
``make crossings`` in the project root. The phase detector bench alone took
62 CPU-minutes at ss_cold, so the run was stopped once ss_cold was complete and
continued with the commands below, in this order, from the project root.
QUICK stands for every block bench except phase_detector_tb, delay_line_tb and
bias_generator_start_tb.

.. code-block:: sh

   /usr/bin/python3 benches/crossings/crossings.py --resume --nearest --out build/crossings \
       --corners ff_hot tt_rc_high tt_rc_low --decks QUICK delay_line_tb bias_generator_start_tb
   /usr/bin/python3 benches/crossings/crossings.py --resume --nearest --out build/crossings \
       --corners tt_rc_high tt_rc_low --decks QUICK
   /usr/bin/python3 benches/crossings/crossings.py --resume --nearest --out build/crossings \
       --no-tuning --corners tt_rc_high tt_rc_low --decks delay_line_tb
   /usr/bin/python3 benches/crossings/crossings.py --summary --nearest --out build/crossings

The first of these was stopped when ff_hot was complete. phase_detector_tb at
ff_hot, tt_rc_high and tt_rc_low, bias_generator_start_tb at tt_rc_high and
tt_rc_low and every run at the CI corners were left out for time. Seven
of the block benches printed no time of their own then.

2.3 Completing runs
-------------------

The runs left out of the first run were made on Mon Dec 21 2026 with the
commands below, from the project root. Two crossings.py processes ran side by
side in folders of their own, each with one ngspice process at a time. The
block benches at the CI corners were run cheapest first, and the detector bench
last. CHEAP stands for bias_generator_tb, charge_pump_hold_tb, charge_pump_tb,
loop_capacitor_tb, reference_receiver_tb, tspc_divider_tb, preset_tb,
activity_detector_tb, charge_pump_charge_tb, charge_pump_trim_tb,
charge_pump_bias_tb, first_edge_canceller_tb, edge_combiner_tb,
output_driver_tb and delay_line_range_tb, in this order.

.. code-block:: sh

   # 1
   /usr/bin/python3 benches/crossings/crossings.py --corners ff_hot tt_rc_high tt_rc_low --nearest \
       --no-tuning --decks phase_detector_tb --out build/crossings-detector
   # 2
   /usr/bin/python3 benches/crossings/crossings.py --corners tt_rc_high tt_rc_low --nearest \
       --no-tuning --decks bias_generator_start_tb --out build/crossings-start
   # 3
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest tt ss ff \
       --no-tuning --decks CHEAP --out build/crossings-nearest
   # 4
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners tt_rc_high tt_rc_low --nearest \
       --no-tuning --decks phase_detector_tb --out build/crossings-detector
   # 5
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest tt ss ff \
       --no-tuning --decks bias_generator_start_tb --out build/crossings-nearest
   # 6
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest tt ss ff \
       --no-tuning --decks delay_line_tb --out build/crossings-nearest
   # 7
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest tt ss ff \
       --decks --out build/crossings-nearest
   # 8
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest ff ss \
       --no-tuning --decks phase_detector_tb --out build/crossings-nearest
   # 9
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest tt \
       --no-tuning --decks phase_detector_tb --out build/crossings-detector
   # 10
   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest ss \
       --no-tuning --decks phase_detector_tb --out build/crossings-detector

The start and end of each command (``date -u``, UTC) are given in the next
table.

=======  ========  ========  ===============================================
Command  Start     End       Result
=======  ========  ========  ===============================================
1        13:54:32  14:30:25  ff_hot complete, then stopped for section 4.3
2        13:54:33  14:04:56  complete
3        14:06:50  14:35:04  complete
4        14:34:28  15:41:26  complete
5        14:35:04  14:46:53  complete
6        14:46:53  15:22:54  complete
7        15:22:54  15:27:14  complete
8        15:27:18  16:21:47  ff complete, then stopped before ss
9        15:41:37  16:18:35  complete
10       16:19:26  16:55:14  complete
=======  ========  ========  ===============================================

Command 8 was stopped before its detector run at ss began, because command 10
had taken that run over. The saved runs of the three folders were then copied
to build/crossings-all/runs, and their summary was written with the command
below, in which BLOCKS stands for the 18 block benches of section 3.

.. code-block:: sh

   /usr/bin/python3 benches/crossings/crossings.py --summary --nearest tt ss ff \
       --decks BLOCKS --out build/crossings-all

charge_pump_tb and first_edge_canceller_tb were changed between the first run
and the completing runs, when they became sign-off decks. Neither includes
header.spice any more, and scripts/ngrun now adds it. charge_pump_tb prints
match_pct in addition and measures the rest as before. first_edge_canceller_tb
now takes a 2 ps step (1 ps before). In the completing runs it lacked
spice/delay_cell.sp, which the detector's pulse limiters use, and stopped at its
netlist. The include was restored and the deck was run again at tt, ss and ff
on 2026-12-21 from 16:59 to 17:00 UTC with the command below, after its three
failed runs had been deleted from build/crossings-nearest.

.. code-block:: sh

   /usr/bin/python3 benches/crossings/crossings.py --resume --corners --nearest tt ss ff \
       --no-tuning --decks first_edge_canceller_tb --out build/crossings-nearest

2.4 CPU time
------------

The runs took 503 CPU-minutes in all, 318 of them in the completing runs,
and the canceller's rerun took 1.5 more. The table counts the canceller's
failed completing runs; the next table gives its rerun.
The cases of section 4.3 (about 4.5 CPU-minutes) are not counted, nor are the
first seconds of the detector run at tt_rc_high that command 1 had begun when
it was stopped, which command 4 ran again. The runs and their CPU-minutes are
given by corner in the next table.

==========  ====  ===========  =========  ===============  =====
Corner      Runs  Failed runs  First run  Completing runs  Total
==========  ====  ===========  =========  ===============  =====
ss_cold     19    5            97.0       0.0              97.0
ss          19    2            0.0        61.8             61.8
ff_hot      19    1            31.7       35.6             67.3
ff          19    2            0.0        79.3             79.3
tt_rc_high  19    1            28.9       37.5             66.4
tt_rc_low   19    1            27.0       39.4             66.4
tt          19    2            0.0        64.6             64.6
all         133   14           184.7      318.2            502.9
==========  ====  ===========  =========  ===============  =====

The CPU-seconds of each completing run are given in the next table.

=======================  =============  ======  =============  ==========  =========  =============
Bench                    ss             ff_hot  ff             tt_rc_high  tt_rc_low  tt
=======================  =============  ======  =============  ==========  =========  =============
activity_detector_tb     13.4                   14.9                                  16.6
bias_generator_start_tb  246.3                  211.1          311.9       307.1      244.9
bias_generator_tb        2.1                    1.4                                   2.3
charge_pump_bias_tb      83.5                   72.0                                  69.3
charge_pump_charge_tb    83.6                   93.6                                  97.4
charge_pump_hold_tb      0.3                    0.4                                   0.6
charge_pump_tb           3.5                    4.3                                   6.4
charge_pump_trim_tb      102.2                  86.9                                  91.8
delay_line_range_tb      66.4 (failed)          58.1 (failed)                         80.1 (failed)
delay_line_tb            669.6                  725.9                                 749.6
edge_combiner_tb         40.2                   39.3                                  47.1
first_edge_canceller_tb  31.6                   28.9                                  31.1        
loop_capacitor_tb        0.2                    0.2                                   0.3
output_driver_tb         90.0                   82.9                                  139.4
phase_detector_tb        2129.0         2133.7  3237.3         1940.1      2055.9     2190.2
preset_tb                36.0                   43.0                                  49.6
reference_receiver_tb    0.5                    0.5                                   0.8
tspc_divider_tb          19.5                   21.7                                  24.4
tuning                   120.9                  67.1                                  67.4
=======================  =============  ======  =============  ==========  =========  =============

3. Figures
==========

Each table gives a bench's main figures at the four crossings and at the CI
corners where the bench ran there, each crossing followed by its nearest CI
corner. The figures are the schematic's (transistors), as printed by the bench
with its own figure names and units, rounded to four digits. Those at tt, ss
and ff, those of phase_detector_tb at ff_hot, tt_rc_high and tt_rc_low and
those of bias_generator_start_tb at tt_rc_high and tt_rc_low come from the
completing runs, and the rest from the first run. A value marked (failed run)
was printed by a run that later aborted, and it can be stale, because a failed
measurement keeps its old value. The summary files hold every other printed
figure.

3.1 Tuning
----------

The tuning bench's range and band figures are given in the next table.

=========================  =======  ======  ======  =====  ==========  =========  =====
Figure                     ss_cold  ss      ff_hot  ff     tt_rc_high  tt_rc_low  tt
=========================  =======  ======  ======  =====  ==========  =========  =====
fout_low_ghz               failed   0.8663  2.053   2.724  1.255       1.822      1.486
fout_high_ghz              failed   5.815   12.06   16.72  8.487       11.43      9.738
overlap_min_pct            failed   14.32   14.64   17.06  16.05       16.56      16.17
window_ratio_max           failed   1.384   1.379   1.323  1.356       1.353      1.355
coarse_overlap_min_pct     failed   149.9   122.1   121.6  146.3       130.4      139.5
coarse_span_min            failed   3.402   2.988   3.015  3.369       3.141      3.268
line_disagreement_max_pct  failed   1.125   1.853   1.999  1.296       1.712      1.495
=========================  =======  ======  ======  =====  ==========  =========  =====

3.2 Delay line
--------------

The line delay from tap 0 to tap 8 at the two ends of the range is given in
the next table (delay_line_range_tb, in seconds). Band 0 is on the fastest
coarse step at vhigh and band 15 on the slowest at vlow. Every run of the
bench is counted as failed for its abort at the end time, which comes after
these delays are measured (section 4.3).

======================  =========  =========  =========  =========  ==========  =========  =========
Figure                  ss_cold    ss         ff_hot     ff         tt_rc_high  tt_rc_low  tt
======================  =========  =========  =========  =========  ==========  =========  =========
delay_band0_at_(vhigh)  6.253e-10  6.911e-10  3.341e-10  2.411e-10  4.739e-10   3.526e-10  4.133e-10
delay_band15_at_(vlow)  4.538e-09  4.65e-09   1.974e-09  1.488e-09  3.211e-09   2.223e-09  2.717e-09
======================  =========  =========  =========  =========  ==========  =========  =========

The line gain, loop gain and power at 1.2 GHz are given in the next table
(delay_line_tb).

==============  =======================  =========  ========  =========  ==========  =========  =========
Figure          ss_cold                  ss         ff_hot    ff         tt_rc_high  tt_rc_low  tt
==============  =======================  =========  ========  =========  ==========  =========  =========
lock_band       2 (failed run)           1          13        15         5           11         8
kdl_vmid        -1.629e-08 (failed run)  1.277e-09  1.18e-09  1.032e-09  1.307e-09   1.309e-09  1.377e-09
loop_gain_vmid  -1.089 (failed run)      0.07728    0.1183    0.16       0.1243      0.1246     0.131
line_power_1g2  0.001685 (failed run)    0.001608   0.002586  0.003188   0.002479    0.002454   0.002628
bias_power_1g2  0.0007148 (failed run)   0.0006893  0.001068  0.001432   0.0009078   0.001117   0.001013
==============  =======================  =========  ========  =========  ==========  =========  =========

3.3 Bias generator
------------------

The ladder levels and bias currents are given in the next table
(bias_generator_tb, in volts, amperes and watts).

=============  =========  =========  =========  =========  ==========  =========  =========
Figure         ss_cold    ss         ff_hot     ff         tt_rc_high  tt_rc_low  tt
=============  =========  =========  =========  =========  ==========  =========  =========
vlow           0.2394     0.2394     0.2394     0.2646     0.252       0.252      0.252
vmid           0.3325     0.3325     0.3325     0.3675     0.35        0.35       0.35
vhigh          0.4256     0.4256     0.4256     0.4704     0.448       0.448      0.448
icp_sink_c0    1.523e-05  1.473e-05  2.454e-05  3.593e-05  2.26e-05    2.26e-05   2.26e-05
icp_sink_c3    3.659e-05  3.303e-05  5.479e-05  8.486e-05  5.215e-05   5.215e-05  5.215e-05
bias_power_l2  0.0006841  0.0006642  0.001041   0.00148    0.0008899   0.001094   0.0009715
=============  =========  =========  =========  =========  ==========  =========  =========

The start-up, enable and preset settling times are given in the next table
(bias_generator_start_tb, in seconds and ohms).

=========================  ======================  =========  =========  =========  ==========  =========  =========
Figure                     ss_cold                 ss         ff_hot     ff         tt_rc_high  tt_rc_low  tt
=========================  ======================  =========  =========  =========  ==========  =========  =========
power_up_settle_c3_vbn     3.681e-09 (failed run)  4.485e-09  2.843e-09  2.025e-09  3.207e-09   2.731e-09  2.969e-09
thevenin_ohm_vmid          300 (failed run)        300        200        200        300         200        250
enable_settle_c0_vbn       failed                  4.239e-09  2.387e-09  1.749e-09  3.039e-09   2.451e-09  2.745e-09
tau_b_c0_vrepn             failed                  1.052e-09  6.718e-10  4.418e-10  7.118e-10   6.118e-10  6.618e-10
preset_settle_vmid_from_0  5.759e-09 (failed run)  5.759e-09  2.556e-09  2.594e-09  5.799e-09   2.575e-09  4.038e-09
=========================  ======================  =========  =========  =========  ==========  =========  =========

3.4 Charge pump and loop capacitor
----------------------------------

The pump's compliance at 75 µA is given in the next table (charge_pump_tb).

==========================  =======  ======  ======  =======  ==========  =========  ======
Figure                      ss_cold  ss      ff_hot  ff       tt_rc_high  tt_rc_low  tt
==========================  =======  ======  ======  =======  ==========  =========  ======
icp 75u range_low_v         0.1275   0.1675  0.155   0.12     0.1425      0.1425     0.1425
icp 75u range_high_v        0.5325   0.4875  0.52    0.625    0.56        0.56       0.56
icp 75u worst_up_pct        1.332    2.056   1.779   1.2      1.409       1.409      1.409
icp 75u worst_dn_pct        1.335    2.14    1.816   1.234    1.452       1.452      1.452
icp 75u worst_mismatch_pct  0.0848   0.3982  0.1397  0.03451  0.0436      0.0436     0.0436
compliance_failures         0        0       0       0        0           0          0
==========================  =======  ======  ======  =======  ==========  =========  ======

The net pump charge a cycle for a +30 ps and a -30 ps phase error is given in
the next table, for the pump alone (charge_pump_charge_tb) and with its bias
(charge_pump_bias_tb).

=======================  =======  ======  ======  ======  ==========  =========  ======
Figure                   ss_cold  ss      ff_hot  ff      tt_rc_high  tt_rc_low  tt
=======================  =======  ======  ======  ======  ==========  =========  ======
charge_mean_fc (+30 ps)  2.028    1.992   2.115   2.129   2.14        2.09       2.12
charge_mean_fc (-30 ps)  -1.972   -1.929  -1.913  -1.869  -2          -1.911     -1.965
=======================  =======  ======  ======  ======  ==========  =========  ======

=======================  =======  =======  ======  ======  ==========  =========  ======
Figure                   ss_cold  ss       ff_hot  ff      tt_rc_high  tt_rc_low  tt
=======================  =======  =======  ======  ======  ==========  =========  ======
charge_mean_fc (+30 ps)  0.8896   0.8212   1.314   2.056   1.281       1.272      1.278
charge_mean_fc (-30 ps)  -0.8471  -0.7497  -1.052  -1.683  -1.16       -1.114     -1.141
=======================  =======  =======  ======  ======  ==========  =========  ======

Leakage, trim settling and the preset error are given in the next table.

========================  ========  ======  ======  =======  ==========  =========  ======
Figure                    ss_cold   ss      ff_hot  ff       tt_rc_high  tt_rc_low  tt
========================  ========  ======  ======  =======  ==========  =========  ======
hold_leak_worst_na        0.0723    1.374   2.398   0.2178   0.1405      0.1405     0.1405
idle_leak_na              0.008355  12.03   28.66   0.02423  0.6725      0.672      0.6723
trim_overshoot_worst_pct  5.564     5.975   18.43   20.78    8.936       16.17      12.07
trim_settle_worst_ns      3.382     3.613   3.512   2.588    2.922       2.964      2.405
preset_worst_error_mv     0.0554    0.0851  0.0003  0.0001   0.014       1.11e-13   0.0006
========================  ========  ======  ======  =======  ==========  =========  ======

3.5 Phase detector and canceller
--------------------------------

The detector's pulse limit, overlap, window and late thresholds are given in
the next table (phase_detector_tb) at the shortest and longest reference
period.

==============================  =======  ======  ======  ======  ==========  =========  ======
Figure                          ss_cold  ss      ff_hot  ff      tt_rc_high  tt_rc_low  tt
==============================  =======  ======  ======  ======  ==========  =========  ======
limit_up_ratio (T 833 ps)       0.9977   0.9942  1.002   1.009   0.9914      1.012      1.008
limit_dn_ratio (T 833 ps)       0.995    0.9909  0.9988  1.007   0.9887      1.01       1.005
overlap_ps (T 833 ps)           43.52    51.94   37.07   28.84   38.77       37.21      38.09
window_flip_pos_ps (T 833 ps)   13.5     13.5    13.5    12.5    12.5        13.5       13.5
d_late_ps (T 833 ps)            2.5      3.5     -2.5    0.5     1.5         0.5        1.5
limit_up_ratio (T 1250 ps)      0.9825   0.9763  0.9949  0.9995  0.9726      1.003      0.9875
limit_dn_ratio (T 1250 ps)      0.9807   0.9741  0.9929  0.9979  0.9708      1.001      0.9857
overlap_ps (T 1250 ps)          43.54    51.93   37.09   28.84   38.79       37.22      38.11
window_flip_pos_ps (T 1250 ps)  18.5     18.5    18.5    18.5    17.5        19.5       18.5
d_late_ps (T 1250 ps)           2.5      2.5     -2.5    0.5     1.5         0.5        1.5
==============================  =======  ======  ======  ======  ==========  =========  ======

The canceller's figures are given in the next table (first_edge_canceller_tb).

=================================  =======  ======  ======  ======  ==========  =========  ======
Figure                             ss_cold  ss      ff_hot  ff      tt_rc_high  tt_rc_low  tt
=================================  =======  ======  ======  ======  ==========  =========  ======
dropped_tap0_edges                 1        1       1       1       1           1          1
first_fb_pd_minus_first_ref_pd_ps  0        -0.001  0       0       0           0          0
tap0_to_ref_pd_ps                  19.67    22.56   12.18   9.548   16.16       12.91      14.63
gate_mismatch_rise_ps              0        0       0.001   -0.001  0.001       0.001      0.001
=================================  =======  ======  ======  ======  ==========  =========  ======

3.6 Activity detector, combiner, driver, receiver and divider
-------------------------------------------------------------

The activity detector's figures are given in the next table
(activity_detector_tb).

===============  =======  =====  ======  =====  ==========  =========  =====
Figure           ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low  tt
===============  =======  =====  ======  =====  ==========  =========  =====
timeout_high_ns  5.597    7.112  6.375   3.964  5.495       5.403      5.45
timeout_low_ns   5.59     7.101  6.35    3.937  5.48        5.384      5.433
release_high_ps  84.89    97.5   73.16   60.04  77.14       71.59      74.38
return_high_ps   89.04    106    79.79   61.28  81.73       75.53      78.65
power_up_ps      1002     692.7  626.3   848.2  834.3       809.8      822.3
===============  =======  =====  ======  =====  ==========  =========  =====

The edge combiner's figures at T = 833 ps are given in the next table
(edge_combiner_tb).

==========================  =======  =====  ======  =====  ==========  =========  =====
Figure                      ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low  tt
==========================  =======  =====  ======  =====  ==========  =========  =====
set1_width_ps_t833          32.16    38.51  23.28   17.85  27.92       23.59      25.77
q_high_pct_after_tap1_t833  48.89    48.28  49.1    49.51  49.01       49.08      49.04
clear_to_q_low_ps_t833      16.31    18.68  11.1    8.917  13.87       11.7       12.79
rearm_to_q_rise_ps_t833     78.16    81.43  70.28   66.71  74.05       71.08      72.57
==========================  =======  =====  ======  =====  ==========  =========  =====

The output driver's figures at T = 833 ps are given in the next table
(output_driver_tb).

=========================  =======  =====  ======  =====  ==========  =========  =====
Figure                     ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low  tt
=========================  =======  =====  ======  =====  ==========  =========  =====
duty_pct_t833              failed   49.38  50.37   51.04  50.56       50.52      50.54
rise_20_80_ps_t833         failed   29.05  17.13   12.94  19.56       18.88      19.24
sweep_narrowest_pct_t833   failed   49.36  50.35   51.02  50.54       50.5       50.53
return_narrowest_pct_t833  failed   49.37  50.37   51.04  50.56       50.52      50.54
runts_t833                 failed   0      0       0      0           0          0
loss_to_low_ps_t833        failed   54.9   35.73   28.9   41.02       37.88      39.44
=========================  =======  =====  ======  =====  ==========  =========  =====

The reference receiver's and the divider's figures are given in the next
table (reference_receiver_tb and tspc_divider_tb).

==================  =======  ========  =======  ======  ==========  =========  =======
Figure              ss_cold  ss        ff_hot   ff      tt_rc_high  tt_rc_low  tt
==================  =======  ========  =======  ======  ==========  =========  =======
delay_rise_ps       23.08    25.39     17.01    14.12   19.48       18.09      18.79
delay_fall_ps       23.44    25.09     17.66    15.2    20.01       18.72      19.36
duty_shift_1g2_pct  0.04403  -0.03585  0.07814  0.1302  0.06317     0.07623    0.06934
input_cap_ff        0.3013   0.3096    0.4001   0.409   0.3488      0.3487     0.3487
division_1g2        4        4         4        4       4           4          4
duty_1g2_pct        50.21    50.26     50.1     50.08   50.18       50.11      50.15
division_0g8        4        4         4        4       4           4          4
duty_0g8_pct        50.14    50.17     50.07    50.05   50.12       50.08      50.1
==================  =======  ========  =======  ======  ==========  =========  =======

4. Failures
===========

4.1 Block targets
-----------------

One figure printed by a completed run at a crossing lies outside a block
target of the architecture, and two at the CI corners beside them, as the next
table shows.

=================  ==========  ==============================  =====  ============
Bench              Corner      Figure                          Value  Target
=================  ==========  ==============================  =====  ============
phase_detector_tb  tt_rc_high  window_flip_pos_ps (T 833 ps)   12.5   13 to 20 ps
phase_detector_tb  ff          window_flip_pos_ps (T 833 ps)   12.5   13 to 20 ps
delay_line_tb      ff          loop_gain_vmid                  0.160  0.04 to 0.15
=================  ==========  ==============================  =====  ============

The detector bench steps the edge offset by 1 ps and prints the midpoint
between the last offset read inside the window and the first read outside, so
12.5 ps means that the window read outside at +13 ps. The negative side
flipped at -13.5 ps at both corners, and at T = 1000 and 1250 ps every
completing run flipped between 14.5 and 19.5 ps on either side.
delay_line_tb locks 1.2 GHz on band 15 at ff, the slowest band of its coarse
step, and its loop gain at vmid there is 0.160.

Every other figure of a completed run meets its target. The tuning figures at
ff_hot, tt_rc_high, tt_rc_low, tt, ss and ff place fout_low between 0.87 and
2.72 GHz and fout_high between 5.82 and 16.7 GHz, against 3.05 and 5.0 GHz,
with a band overlap of at least 14.3%, a band ratio of at most 1.384, a coarse
overlap of at least 121.6% and a coarse span of at least 2.99. The detector's
pulse limit lies within 0.971 to 1.012 of T/8 at every corner that ran, and
its overlap between 28.8 and 51.9 ps, the largest at ss against 60 ps. The
loop gain at vmid lies between 0.077 and 0.131 at every other corner that ran,
with the line drawing at most 3.19 mW at 1.2 GHz (at ff). Every activity
detector time-out lies between 3.94 and 7.11 ns. At tt, ss and ff the pump's
currents stay within 2.68% of nominal over the compliance span, no setting
fails compliance at any corner, and every preset of bias_generator_start_tb
settles within 2 mV in 5.90 ns or less at tt_rc_high, tt_rc_low, tt, ss and
ff. The delay_line_range_tb delays, from runs counted as failed for the reason
given in section 4.3, place 4/T at band 0 and vhigh between 5.79 GHz (ss) and
16.6 GHz (ff) and at band 15 and vlow between 0.86 GHz (ss) and 2.69 GHz (ff),
beyond both ends of the range target at every corner.

4.2 Failed runs
---------------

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
     - all seven
     - Each band-15 transient stops at its end time with "Timestep too
       small; time = 6.4e-09, timestep = 2.5e-24: trouble with node
       vband3#branch" after the delays have been measured, and scripts/ngrun
       counts the abort.
     - None. The abort comes from the rounding of the last time step
       (section 4.3), and the printed delays come from the waveforms before
       it. The run is counted as failed until the deck ends cleanly.
   * - first_edge_canceller_tb
     - tt, ss, ff (completing runs)
     - "Error: unknown subckt: xdetector.xlimu.xcell ... delay_cell" in
       spice/phase_detector.sp, then "incomplete or empty netlist", and no
       figure was printed.
     - None now. The deck lacked the delay cell that the detector's pulse
       limiters use. The include was restored, and the rerun at tt, ss and
       ff (section 2.3) completed.

Every other failure at ss_cold is a DC operating point that did not converge,
with gmin stepping, source stepping and the transient start all failing, so the
analysis that follows never ran. Section 4.3 gives the cause for the output
driver bench.

4.3 Causes found
----------------

The cases below were run with scripts/ngrun from copies of the benches in
build/crossings-experiments on Mon Dec 21 2026 (UTC), with
``NGRUN_DIR=build/crossings-experiments/runs`` and these commands. The first
four ran between 14:30:28 and 14:34:24 and the last two between 16:23:47 and
16:25:19. driver_op_tb was run twice, the second time with its node voltages
printed.

.. code-block:: sh

   scripts/ngrun tt build/crossings-experiments/range_stop_tb.sp
   scripts/ngrun tt build/crossings-experiments/range_step_tb.sp
   scripts/ngrun ss_cold build/crossings-experiments/driver_op_tb.sp
   scripts/ngrun ss_cold build/crossings-experiments/device_op_tb.sp
   scripts/ngrun tt_rc_high build/crossings-experiments/driver_sweep_tb.sp
   scripts/ngrun tt_rc_low build/crossings-experiments/driver_sweep_tb.sp

**Range bench abort.** Each band-15 transient of delay_line_range_tb runs at
its 2 ps maximum step from start to end, and the sum of those steps reaches
the 6.4 ns end time 2.5e-24 s short. ngspice then takes the remainder as the
last step, finds it below its minimum step and aborts. The node that the
message names is where the check stopped, not a cause. The transients in the
next table, with the bench's line and bias at tt, show that the abort follows
the end time and the maximum step and neither the band nor the control
voltage.

====  =======  ========  =============  ========
Band  vctrl    End time  Step, maximum  Result
====  =======  ========  =============  ========
15    0        6.4 ns    2 ps, 2 ps     aborted
15    0        6.41 ns   2 ps, 2 ps     aborted
15    0        2 ns      2 ps, 2 ps     ended
0     0        6.4 ns    2 ps, 2 ps     aborted
0     0.35 V   6.4 ns    2 ps, 2 ps     aborted
0     0.35 V   4 ns      2 ps, 2 ps     ended
0     0.35 V   3 ns      2 ps, 2 ps     ended
0     0.35 V   6.4 ns    1 ps, 2 ps     aborted
0     0.35 V   6.4 ns    10 ps, 2 ps    aborted
0     0.35 V   6.4 ns    2 ps, 1.9 ps   ended
0     0.35 V   6.4 ns    2 ps, default  aborted
====  =======  ========  =============  ========

The default maximum step is 2 ps here too, because ngspice takes the smaller
of the step and a fiftieth of the run. The bench will end cleanly with a
maximum step that does not land its sum short of the end time (1.9 ps did),
which is a change to the bench and was not made.

**No DC operating point at ss_cold.** The operating point of
output_driver_tb at ss_cold ends with every node voltage at NaN, vss included,
after gmin stepping, source stepping and the transient start have failed, and
the node set on its latch does not help. The next table gives the same circuit
at the process, supply and scales of ss_cold.

=============  ===========================================================
Temperature    Operating point
=============  ===========================================================
-40 °C         not found (NaN)
-30 °C         not found (NaN)
-20 °C         found, q 0 V, qb 0.665 V, clk_out 0 V
-40 °C         found after a 10 ns transient with the supplies ramped over
               3 ns (optran): q 0 V, qb 0.665 V, clk_out 0 V
=============  ===========================================================

A pair of inverters alone finds its operating point at -40 °C. The state that
the bench expects therefore exists at -40 °C, and the DC solver fails to reach
it from zero below about -20 °C. phase_detector_tb starts from the same ramped
transient at every corner for this reason, and the canceller and combiner
benches start from uic or from a node set. Only output_driver_tb was tried in
this way. The tuning bench, bias_generator_start_tb and delay_line_tb stop with
the same messages, and their blocks remain unmeasured at ss_cold until the
benches start there without a DC solution.

**Pulse count of the enable sweep.** output_driver_tb counts 51 or 52 rising
edges of clk_out in its enable-sweep window. In the completing runs it counted
51 at T = 833 ps at ss and ff and at T = 1250 ps at tt, and 52 in the other
cases. In the first run it counted 51 at T = 1250 ps at tt_rc_high and 52 at
the other crossings. The pulse_rise and pulse_fall figures of the sweep stop
one short where the count is 51. At T = 1250 ps the second of the twelve enable pulses passed three
output pulses at tt_rc_high and four at tt_rc_low, and every other enable
pulse passed four at both. That enable pulse falls at 5.97 ns, within a few
picoseconds of a falling edge of q, on which the driver's two-flip-flop
synchroniser samples. The enable edges step by a twelfth of an output period,
and one of them lands at the sampling edge, so the count depends on which side
of it the flip-flop resolves. No pulse was cut short (narrowest 49.4% or more)
and no runt was counted at any corner.

4.4 Other differences
---------------------

The detector bench prints its scan and search lines with the coarse step and
band that it found, and these differ between corners, so the summary lists
them among the figures that one corner printed and another did not.

The largest moves among completed runs are in leakage, which follows the
temperature of the die. The pump's hold leakage is 2.40 nA at ff_hot and
1.37 nA at ss against 0.14 nA at tt, and the loop capacitor's idle leakage
28.7 nA at ff_hot and 12.0 nA at ss against 0.67 nA at tt and 0.024 nA at ff.
The pump trim overshoot reaches 20.8% at ff, 18.4% at ff_hot and 16.2% at
tt_rc_low, against 12.1% at tt. None of these has a block target.

======================
Halm crossing corners
======================

1. Corners
==========

The CI corners pair slow transistors with the hot die and fast transistors with
the cold one. The crossings run the block benches, the tuning bench and the
transistor loop at the pairings that CI leaves out: slow transistors on a cold
die, fast transistors on a hot die at the low supply, and typical transistors
with every resistor and capacitor 20% above or below nominal. ss_cold and
ff_hot keep the passive scales of their CI corners, and wire_scale is 1
throughout. The crossings are not sign-off corners. The specification's rows
are judged by signoff at the CI corners alone, and the figures below are read
only against the block targets of the architecture (Halm architecture,
section 4).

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

2.1 Block and tuning benches
----------------------------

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

At ss_cold the DC solver cannot find some operating points from zero volts.
bias_generator_start_tb, delay_line_tb, output_driver_tb and every deck of the
tuning bench therefore set ``optran 1 1 1 10p 10n 3n``. An operating point that
Newton, gmin stepping and source stepping all fail to find is then taken from a
10 ns transient in which every source, the supply included, ramps from 0 V over
3 ns and the bias generator starts up by itself. Where the usual steps
converge, nothing changes and no CPU time is added. ngspice writes
"Transient op started" in the log of each ramped start, and the tuning bench
prints a line for every deck that needed one. Note that the RC at the kref
node of the bias generator's fine code is still settling at the end of the
ramp, so a bench that holds the bias generator does not measure the line
correctly from it (section 7.1).

2.2 Transistor loop
-------------------

``make crossing-loops`` runs the transistor loop bench
(``benches/loop/loop.py loop``, the command of bench loop in the sign-off
configuration) at ss_cold and ff_hot, outside CI, with
``crossings.py --loops``. The bench is given the environment that signoff
gives a command bench, as the tuning bench is, with the cells of bench loop.
Its block measurements run one ngspice process at a time (two in CI), and the
loop transient is one process. The logs are written under
build/crossing-loops/loop/CORNER/, with command.log holding what the bench
printed.

2.3 Printed time
----------------

Every block bench prints the time that ngspice reports at its end, either with
``rusage`` or with the report that ngspice prints after a batch run. The
ngspice installed here reports wall-clock seconds under both names, and
``rusage time`` covers only the analyses after the last ``reset``, so
scripts/ngrun appends the user and system CPU time of ngspice to every log. The
CPU times in this document are those that crossings.py measures, the user and
system time of the processes of each run, and the summaries give the printed
time beside them (printed_s). The machine was shared with other jobs during the
runs, and CPU times moved with the load. bias_generator_start_tb took 339 and
227 CPU-seconds at ff in two runs that printed the same 125 figures
(section 3.4).

3. Runs of December 22, 2026
============================

3.1 Design and benches
----------------------

The runs are of the design of commit 17f2edc, run in a clone of the tree at
that commit, with these benches as changed since:

- bias_generator_start_tb, delay_line_tb and output_driver_tb take an operating
  point that the DC solver cannot find from the ramped start of section 2.1.
- The tuning bench puts the same ramped start in every deck and prints each
  deck that needed it.
- delay_line_range_tb stops its transients at 2.001 ns and 6.401 ns
  (section 7.2).
- crossings.py runs the transistor loop (``--loops``), and crossings.mk has
  the target crossing-loops.

Every figure is the schematic's (transistors), as printed by the bench with its
own figure names and units.

3.2 Commands
------------

The commands below were run from the root of the clone, crossings.py with
``/usr/bin/python3``, at most two at a time and each with one ngspice process
at a time. CHEAP stands for the 20 block benches other than phase_detector_tb,
cheapest first: loop_capacitor_tb, charge_pump_hold_tb, reference_receiver_tb,
bias_generator_tb, charge_pump_tb, bias_fine_tb, activity_detector_tb,
tspc_divider_tb, first_edge_canceller_tb, preset_tb, edge_combiner_tb,
drift_monitor_tb, delay_line_range_tb, charge_pump_bias_tb,
charge_pump_charge_tb, output_driver_tb, charge_pump_trim_tb,
bias_generator_start_tb, ref_lost_gap_tb and delay_line_tb. Commands B1 to B5
ran the decks and the tuning bench of the clone before they were changed, and
V1 to V5 the changed ones, at one CI corner each.

.. code-block:: sh

   # D, a copy of output_driver_tb with optran 1 1 1 2p 10n 3n, with NGRUN_DIR=build/dev/runs
   scripts/ngrun ss_cold build/dev/driver_optran_tb.sp
   # L (make crossing-loops without its rm)
   benches/crossings/crossings.py --loops --corners ss_cold ff_hot --out build/crossing-loops
   # B1 to B3, with NGRUN_DIR=build/baseline/blocks
   scripts/ngrun tt benches/blocks/delay_line_range_tb.sp
   scripts/ngrun ff benches/blocks/output_driver_tb.sp
   scripts/ngrun ff benches/blocks/bias_generator_start_tb.sp
   # B4
   benches/crossings/crossings.py --corners --nearest tt --decks --out build/baseline/crossings
   # B5, with NGRUN_DIR=build/baseline/blocks
   scripts/ngrun ss benches/blocks/delay_line_tb.sp
   # V1 to V5
   benches/crossings/crossings.py --corners --nearest tt --no-tuning --decks delay_line_range_tb --out build/verify
   benches/crossings/crossings.py --resume --corners --nearest ff --no-tuning --decks output_driver_tb --out build/verify
   benches/crossings/crossings.py --resume --corners --nearest ff --no-tuning --decks bias_generator_start_tb --out build/verify
   benches/crossings/crossings.py --resume --corners --nearest tt --decks --out build/verify
   benches/crossings/crossings.py --resume --corners --nearest ss --no-tuning --decks delay_line_tb --out build/verify
   # A
   benches/crossings/crossings.py --corners ss_cold ff_hot --nearest --decks CHEAP --out build/crossings-a
   # C
   benches/crossings/crossings.py --corners tt_rc_high tt_rc_low --nearest --decks CHEAP --out build/crossings-b
   # R, with a 5 us ramped start (optran 1 1 1 0.5n 5u 3n) in both decks
   benches/crossings/crossings.py --corners ss_cold --nearest --no-tuning \
       --decks bias_generator_start_tb delay_line_tb --out build/crossings-rerun
   # P
   benches/crossings/crossings.py --corners tt_rc_high --nearest --no-tuning --decks phase_detector_tb \
       --out build/crossings-detector-tt_rc_high
   # N and F
   benches/crossings/crossings.py --corners --nearest ss --decks CHEAP --out build/crossings-nearest-ss
   benches/crossings/crossings.py --corners --nearest ff --decks CHEAP --out build/crossings-nearest-ff
   # S, after copying the saved runs of A, C and P to build/crossings-all/runs
   benches/crossings/crossings.py --summary --corners ss_cold ff_hot tt_rc_high tt_rc_low --nearest \
       --decks CHEAP phase_detector_tb --out build/crossings-all

The ramped start of delay_line_tb, bias_generator_start_tb and the tuning bench
was the 10 ns one of section 2.1 in every command but R. From 01:42:20 to
02:28:51 UTC the clone held the 5 µs start of command R, so the runs of these
three benches at ff_hot, tt_rc_high and tt_rc_low that started in that span
had it too. None of them entered the ramped start, so the two versions ran
the same there.

The start and end of each command (``date -u``, UTC, December 22, 2026) are
given in the next table.

=======  ========  ========  ======================================================
Command  Start     End       Result
=======  ========  ========  ======================================================
L        00:34:27  01:05:01  both loop runs locked (section 5)
D        00:36:25  00:39:08  complete
B1       00:40:28  00:42:15  aborted at its stop time after its figures, as before
B2       00:42:15  00:44:15  complete
B3       00:44:15  00:49:57  complete
B4       00:49:57  00:52:07  complete
B5       00:52:07  01:06:52  complete
V1       01:06:58  01:08:18  complete
V2       01:08:18  01:09:46  complete
V3       01:09:46  01:13:32  complete
V4       01:13:32  01:15:08  complete
V5       01:15:08  01:24:28  complete
A        01:05:08  02:12:26  complete, bias_fine_tb failed at ss_cold
C        01:24:28  02:27:54  complete, bias_fine_tb failed at tt_rc_low
R        02:12:34  02:26:06  both runs failed (section 7.1)
P        02:26:06  02:50:37  complete
N        02:28:05  02:56:12  stopped for time in delay_line_tb, which V5 had run
F        02:50:37  02:56:12  stopped for time, delay_line_range_tb failed
=======  ========  ========  ======================================================

3.3 CPU time
------------

The CPU-seconds of every run of commands A, C, P, N, F, R and V1 to V5
are given in the next table, as crossings.py measured them. Where ss_cold holds
two entries, the second is the run of command R. The loop runs of command L
are given in section 5 and commands B1 to B5 in section 3.4.

=======================  =====================  ======  ==========  ============  =====  ======  =============
Bench                    ss_cold                ff_hot  tt_rc_high  tt_rc_low     tt     ss      ff
=======================  =====================  ======  ==========  ============  =====  ======  =============
activity_detector_tb     15.9                   12.2    12.0        12.1                 14.2    12.0
bias_fine_tb             9.2 (failed)           9.0     9.2         6.9 (failed)         10.1    8.8
bias_generator_start_tb  236.7, 202.3 (failed)  202.3   215.8       203.6                206.6   226.7
bias_generator_tb        3.8                    2.1     2.2         1.9                  2.5     2.4
charge_pump_bias_tb      81.8                   72.9    71.4        71.9                 72.2
charge_pump_charge_tb    72.4                   66.9    70.2        67.1                 68.3
charge_pump_hold_tb      0.9                    0.4     0.3         0.3                  0.3     0.3
charge_pump_tb           3.9                    3.3     3.5         3.4                  3.7     3.5
charge_pump_trim_tb      64.9                   63.3    64.2        64.3                 65.6
delay_line_range_tb      67.6                   60.2    62.5        56.9          79.5   65.0    60.9 (failed)
delay_line_tb            628.5, 609.2 (failed)  549.7   540.0       564.0                559.2
drift_monitor_tb         54.8                   53.7    53.8        53.6                 51.2    55.3
edge_combiner_tb         38.3                   33.5    34.4        32.9                 35.9    32.0
first_edge_canceller_tb  31.1                   25.5    26.2        25.5                 30.8    24.9
loop_capacitor_tb        0.4                    0.2     0.2         0.2                  0.2     0.2
output_driver_tb         80.6                   69.8    76.6        70.2                 73.0    87.6
phase_detector_tb                                       1470.2
preset_tb                54.1                   41.6    44.0        42.6                 46.9    41.2
ref_lost_gap_tb          528.3                  531.0   519.3       510.7                568.4
reference_receiver_tb    0.9                    0.5     0.4         0.4                  0.5     0.4
tspc_divider_tb          21.3                   16.4    16.5        16.4                 19.6    16.5
tuning                   140.4                  84.6    95.8        80.3          95.2   115.5   73.1
all                      2947.3                 1899.1  3388.7      1885.2        174.7  2009.7  645.8
=======================  =====================  ======  ==========  ============  =====  ======  =============

These runs took 215.8 CPU-minutes. The loop runs of command L took 28.7,
commands B1 to B5 26.0 and command D 2.7, so the runs of section 3 took
273.2 CPU-minutes in all.

3.4 Changed benches at the CI corners
-------------------------------------

Each changed bench ran before and after its change at one CI corner, with the
results in the next table. The ramped start was not entered in any of these
runs, so the solver took the same path, and every printed figure was the same
to the last digit. The runs after the change were made with the first version
of the ramped start (10 ns), which is the version in the decks now. The CPU
times differ only with the load on the machine, and the change adds no CPU
time where the ramped start is not entered.

=======================  ======  =======  ================  =========  =========
Bench                    Corner  Figures  Identical after   CPU-s      CPU-s
                                          the change        before     after
=======================  ======  =======  ================  =========  =========
delay_line_range_tb      tt      29       29                107.3 (a)  79.5
output_driver_tb         ff      340      340               119.1      87.6
bias_generator_start_tb  ff      125      125               339.4      226.7
tuning                   tt      12       11 (b)            128.8      95.2
delay_line_tb            ss      268      268               867.4      559.2
=======================  ======  =======  ================  =========  =========

(a) The unchanged range deck aborted at its stop time, as before, after printing
its figures. (b) The twelfth figure is the bench's own cpu_s, 127.6 before and
94.4 after.

4. Figures
==========

Each table gives a bench's main figures at the four crossings, from commands A
and C, and at ss and ff beside ss_cold and ff_hot, from commands N, F, V2, V3
and V5, rounded to four digits. A bench that commands N and F did not reach
before they were stopped reads not run there. A value marked (failed run) was
printed by a run that later failed, and it can be stale, because a failed
measurement keeps its old value. build/crossings-all/summary.md in the clone
holds every printed figure.

4.1 Tuning and delay line
-------------------------

The tuning bench's range, band, drift, supply and fine code figures are given
in the next table.

=========================  =======  ======  ======  =======  ==========  =========
Figure                     ss_cold  ss      ff_hot  ff       tt_rc_high  tt_rc_low
=========================  =======  ======  ======  =======  ==========  =========
fout_low_ghz               1.007    1.054   2.277   2.234    1.053       2.237
fout_high_ghz              6.984    6.407   12.88   15.61    8.006       12.66
overlap_min_pct            13.21    7.847   11.29   21.85    19.49       9.637
window_ratio_max           1.31     1.305   1.336   1.442    1.45        1.29
coarse_overlap_min_pct     144.9    142.4   117.8   130.7    150.6       123.8
coarse_span_min            3.39     3.195   2.895   3.239    3.514       2.934
drift_pct                  4.323    4.353   3.39    5.676    3.429       7.807
supply_pct_per_mv          0.09116  0.1167  0.1055  0.06415  0.04889     0.1054
fine_step_min_pct          0.3418   0.2776  0.2927  0.366    0.3568      0.2638
fine_step_max_pct          0.42     0.3641  0.3814  0.4756   0.4525      0.3692
line_disagreement_max_pct  1.061    0.9805  1.798   2.049    1.387       1.579
=========================  =======  ======  ======  =======  ==========  =========

The line delay from tap 0 to tap 8 at the ends of the range is given in the
next table (delay_line_range_tb, in seconds). Band 0 and band 1 are on the
fastest coarse step at vhigh and band 15 on the slowest at vlow.

======================  =========  =========  =========  ======================  ==========  =========
Figure                  ss_cold    ss         ff_hot     ff                      tt_rc_high  tt_rc_low
======================  =========  =========  =========  ======================  ==========  =========
delay_band0_at_(vhigh)  6.086e-10  6.645e-10  3.328e-10  0 (failed run)          5.489e-10   3.365e-10
delay_band1_at_(vhigh)  6.687e-10  7.299e-10  3.601e-10  0 (failed run)          6.014e-10   3.65e-10
delay_band15_at_(vlow)  4.295e-09  4.197e-09  1.96e-09   2.008e-09 (failed run)  4.246e-09   1.989e-09
======================  =========  =========  =========  ======================  ==========  =========

The lock band, line gain, loop gain and power at 1.2 GHz are given in the next
table (delay_line_tb, in seconds per volt and watts). At ss_cold the line was
not measured (section 7.1).

==============  ==========  =========  ========  =======  ==========  =========
Figure          ss_cold     ss         ff_hot    ff       tt_rc_high  tt_rc_low
==============  ==========  =========  ========  =======  ==========  =========
lock_band       2           1          13        not run  3           13
kdl_vmid        -1.461e-09  1.147e-09  1.3e-09   not run  2.147e-09   1.305e-09
loop_gain_vmid  -0.05461    0.07367    0.1305    not run  0.1637      0.1332
line_power_1g2  0.001691    0.001608   0.002586  not run  0.002142    0.002677
bias_power_1g2  0.0007712   0.0007058  0.00108   not run  0.00082     0.001198
==============  ==========  =========  ========  =======  ==========  =========

4.2 Bias generator
------------------

The ladder levels and bias currents are given in the next table
(bias_generator_tb, in volts, amperes and watts).

=============  =========  =========  =========  =========  ==========  =========
Figure         ss_cold    ss         ff_hot     ff         tt_rc_high  tt_rc_low
=============  =========  =========  =========  =========  ==========  =========
vlow           0.2394     0.2394     0.2394     0.2646     0.252       0.252
vmid           0.3325     0.3325     0.3325     0.3675     0.35        0.35
vhigh          0.4256     0.4256     0.4256     0.4704     0.448       0.448
icp_sink_c0    1.737e-05  1.782e-05  2.714e-05  2.992e-05  1.908e-05   2.784e-05
icp_sink_c3    4.233e-05  4.001e-05  6.215e-05  7.442e-05  4.668e-05   6.432e-05
bias_power_l2  0.0007472  0.0007362  0.001121   0.001411   0.0008512   0.001227
=============  =========  =========  =========  =========  ==========  =========

The start-up, enable, bias lag and preset settling times are given in the next
table (bias_generator_start_tb, in seconds and ohms). The bias lag on coarse
step 0 at ss_cold comes from a ramped start (section 7.1).

=========================  =========  =========  =========  =========  ==========  =========
Figure                     ss_cold    ss         ff_hot     ff         tt_rc_high  tt_rc_low
=========================  =========  =========  =========  =========  ==========  =========
power_up_settle_c3_vbn     6.755e-09  6.653e-09  3.741e-09  3.303e-09  5.699e-09   3.731e-09
thevenin_ohm_vmid          300        300        200        200        300         200
enable_settle_c0_vbn       6.789e-09  6.327e-09  3.259e-09  2.961e-09  5.453e-09   3.429e-09
enable_settle_c3_vbn       6.633e-09  6.573e-09  3.717e-09  3.235e-09  5.637e-09   3.689e-09
tau_b_c0_vrepn             7.318e-10  9.518e-10  6.418e-10  4.818e-10  7.818e-10   5.518e-10
tau_b_c3_vrepn             7.218e-10  1.092e-09  7.818e-10  6.118e-10  9.418e-10   6.718e-10
preset_settle_vmid_from_0  5.759e-09  5.759e-09  2.557e-09  2.596e-09  5.799e-09   2.577e-09
=========================  =========  =========  =========  =========  ==========  =========

The fine code step of the starver currents is given in the next table
(bias_fine_tb, in percent and nanoseconds).

=============================  ====================  =======  ========  =========  ==========  ===================
Figure                         ss_cold               ss       ff_hot    ff         tt_rc_high  tt_rc_low
=============================  ====================  =======  ========  =========  ==========  ===================
fine_step_pct_c0_up_vstn       0.4045 (failed run)   0.3816   0.3829    0.4043     0.4004      0.3987 (failed run)
fine_tau_ns_c0_up_vstn         290.3 (failed run)    289.3    129.8     129.1      289.7       129.2 (failed run)
fine_wrong_way_pct_c0_up_vstn  2.065 (failed run)    1.299    2.193     3.01       1.963       2.543 (failed run)
fine_step_pct_c3_up_vstn       0.5485 (failed run)   0.4484   0.4818    0.6089     0.5815      0.4826 (failed run)
fine_tau_ns_c3_up_vstn         481.8 (failed run)    478.8    217.8     218.7      481.2       218.2 (failed run)
fine_overshoot_pct_c3_up_vstp  0.02222 (failed run)  0.02304  0.002267  0.0006042  0.02277     -0 (failed run)
=============================  ====================  =======  ========  =========  ==========  ===================

4.3 Charge pump and loop capacitor
----------------------------------

The pump's compliance at 75 µA is given in the next table (charge_pump_tb).

==========================  =======  ======  ======  =======  ==========  =========
Figure                      ss_cold  ss      ff_hot  ff       tt_rc_high  tt_rc_low
==========================  =======  ======  ======  =======  ==========  =========
icp 75u range_low_v         0.1275   0.1675  0.155   0.12     0.1425      0.1425
icp 75u range_high_v        0.5325   0.4875  0.52    0.625    0.56        0.56
icp 75u worst_up_pct        1.332    2.056   1.779   1.2      1.409       1.409
icp 75u worst_dn_pct        1.335    2.14    1.816   1.234    1.452       1.452
icp 75u worst_mismatch_pct  0.0848   0.3982  0.1397  0.03451  0.0436      0.0436
compliance_failures         0        0       0       0        0           0
==========================  =======  ======  ======  =======  ==========  =========

The net pump charge a cycle for a +30 ps and a -30 ps phase error, for the pump
alone, is given in the next table (charge_pump_charge_tb).

=======================  =======  ======  ======  =======  ==========  =========
Figure                   ss_cold  ss      ff_hot  ff       tt_rc_high  tt_rc_low
=======================  =======  ======  ======  =======  ==========  =========
charge_mean_fc (+30 ps)  2.028    1.992   2.115   not run  2.14        2.09
charge_mean_fc (-30 ps)  -1.972   -1.929  -1.913  not run  -2          -1.911
=======================  =======  ======  ======  =======  ==========  =========

The same charge with the pump on its bias generator is given in the next table
(charge_pump_bias_tb).

=======================  =======  =======  ======  =======  ==========  =========
Figure                   ss_cold  ss       ff_hot  ff       tt_rc_high  tt_rc_low
=======================  =======  =======  ======  =======  ==========  =========
charge_mean_fc (+30 ps)  1.018    0.9886   1.474   not run  1.107       1.551
charge_mean_fc (-30 ps)  -0.9623  -0.9002  -1.168  not run  -1.004      -1.345
=======================  =======  =======  ======  =======  ==========  =========

The pump's hold leakage is given in the next table (charge_pump_hold_tb, in
nanoamperes).

==================  =======  =====  ======  ======  ==========  =========
Figure              ss_cold  ss     ff_hot  ff      tt_rc_high  tt_rc_low
==================  =======  =====  ======  ======  ==========  =========
hold_leak_worst_na  0.0723   1.374  2.398   0.2178  0.1405      0.1405
==================  =======  =====  ======  ======  ==========  =========

The loop capacitor's idle leakage is given in the next table
(loop_capacitor_tb, in nanoamperes).

============  ========  =====  ======  =======  ==========  =========
Figure        ss_cold   ss     ff_hot  ff       tt_rc_high  tt_rc_low
============  ========  =====  ======  =======  ==========  =========
idle_leak_na  0.008355  12.03  28.66   0.02423  0.6725      0.672
============  ========  =====  ======  =======  ==========  =========

The trim overshoot and settling are given in the next table
(charge_pump_trim_tb).

========================  =======  =====  ======  =======  ==========  =========
Figure                    ss_cold  ss     ff_hot  ff       tt_rc_high  tt_rc_low
========================  =======  =====  ======  =======  ==========  =========
trim_overshoot_worst_pct  5.564    5.975  18.43   not run  8.936       16.17
trim_settle_worst_ns      3.382    3.613  3.512   not run  2.922       2.964
========================  =======  =====  ======  =======  ==========  =========

The worst preset error is given in the next table (preset_tb, in millivolts).

=====================  =======  ======  ======  ======  ==========  =========
Figure                 ss_cold  ss      ff_hot  ff      tt_rc_high  tt_rc_low
=====================  =======  ======  ======  ======  ==========  =========
preset_worst_error_mv  0.0552   0.0847  0.0003  0.0001  0.0139      1.11e-13
=====================  =======  ======  ======  ======  ==========  =========

4.4 Phase detector, canceller, activity detector and drift monitor
------------------------------------------------------------------

The detector's pulse limit, overlap, window and late threshold are given in the
next table (phase_detector_tb), at the shortest and longest reference period
and the window at 1000 ps. It ran at tt_rc_high alone (command P).

==============================  =======  =======  =======  =======  ==========  =========
Figure                          ss_cold  ss       ff_hot   ff       tt_rc_high  tt_rc_low
==============================  =======  =======  =======  =======  ==========  =========
limit_up_ratio (T 833 ps)       not run  not run  not run  not run  1.002       not run
limit_dn_ratio (T 833 ps)       not run  not run  not run  not run  0.9988      not run
overlap_ps (T 833 ps)           not run  not run  not run  not run  38.78       not run
window_flip_pos_ps (T 833 ps)   not run  not run  not run  not run  12.5        not run
window_flip_neg_ps (T 833 ps)   not run  not run  not run  not run  -13.5       not run
d_late_ps (T 833 ps)            not run  not run  not run  not run  1.5         not run
window_flip_pos_ps (T 1000 ps)  not run  not run  not run  not run  15.5        not run
limit_up_ratio (T 1250 ps)      not run  not run  not run  not run  0.9822      not run
overlap_ps (T 1250 ps)          not run  not run  not run  not run  38.8        not run
window_flip_pos_ps (T 1250 ps)  not run  not run  not run  not run  18.5        not run
window_flip_neg_ps (T 1250 ps)  not run  not run  not run  not run  -18.5       not run
==============================  =======  =======  =======  =======  ==========  =========

The canceller's figures are given in the next table (first_edge_canceller_tb).

=================================  =======  =====  ======  ======  ==========  =========
Figure                             ss_cold  ss     ff_hot  ff      tt_rc_high  tt_rc_low
=================================  =======  =====  ======  ======  ==========  =========
dropped_tap0_edges                 1        1      1       1       1           1
first_fb_pd_minus_first_ref_pd_ps  0        0      0       0       0           0
tap0_to_ref_pd_ps                  19.73    22.56  12.28   9.548   16.25       12.97
gate_mismatch_rise_ps              0        0      0.001   -0.001  0           0
=================================  =======  =====  ======  ======  ==========  =========

The activity detector's figures are given in the next table
(activity_detector_tb).

===============  =======  =====  ======  =====  ==========  =========
Figure           ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low
===============  =======  =====  ======  =====  ==========  =========
timeout_high_ns  5.597    7.112  6.375   3.964  5.495       5.403
timeout_low_ns   5.59     7.101  6.35    3.937  5.48        5.384
release_high_ps  84.89    97.5   73.16   60.04  77.14       71.59
return_high_ps   89.04    106    79.79   61.28  81.73       75.53
power_up_ps      1002     692.7  626.3   848.2  834.3       809.8
===============  =======  =====  ======  =====  ==========  =========

The reference gap sweep is given in the next table (ref_lost_gap_tb, in
picoseconds, rest 0 and rest 1 for a reference that stops low and high).

========================  =======  ======  ======  =======  ==========  =========
Figure                    ss_cold  ss      ff_hot  ff       tt_rc_high  tt_rc_low
========================  =======  ======  ======  =======  ==========  =========
rest 0 timeout_ps         5571     7079    6337    not run  5466        5369
rest 0 logic_flip_ps      -22.46   -20.12  -11.72  not run  -16.21      -13.87
rest 0 canceller_flip_ps  -11.52   -5.664  -2.148  not run  -6.25       -4.297
rest 0 driver_flip_ps     -19.73   -16.21  -9.375  not run  -13.67      -11.72
rest 0 disagreement_ps    10.94    14.45   9.57    not run  9.961       9.57
rest 1 timeout_ps         5579     7090    6362    not run  5481        5389
rest 1 disagreement_ps    5.859    7.227   3.32    not run  4.297       3.32
sweep_failures            0        0       0       not run  0           0
========================  =======  ======  ======  =======  ==========  =========

The drift monitor's levels and error counts at the corner's own supply and
temperature are given in the next table (drift_monitor_tb, in volts and
nanoseconds).

=============  =======  ======  ======  ======  ==========  =========
Figure         ss_cold  ss      ff_hot  ff      tt_rc_high  tt_rc_low
=============  =======  ======  ======  ======  ==========  =========
vqlow_v        0.2859   0.2859  0.2859  0.316   0.301       0.301
vqhigh_v       0.379    0.379   0.379   0.4189  0.399       0.399
delay_max_ns   22.76    22.79   16.49   17.54   24.64       17.1
window_misses  0        0       0       0       0           0
rail_errors    0        0       0       0       0           0
toggle_errors  0        0       0       0       0           0
output_errors  0        0       0       0       0           0
=============  =======  ======  ======  ======  ==========  =========

4.5 Combiner, driver, receiver and divider
------------------------------------------

The edge combiner's figures at T = 833 ps are given in the next table
(edge_combiner_tb).

==========================  =======  =====  ======  =====  ==========  =========
Figure                      ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low
==========================  =======  =====  ======  =====  ==========  =========
set1_width_ps_t833          32.16    38.51  23.28   17.85  27.92       23.59
q_high_pct_after_tap1_t833  48.89    48.28  49.1    49.51  49.01       49.08
clear_to_q_low_ps_t833      16.31    18.68  11.1    8.917  13.87       11.7
rearm_to_q_rise_ps_t833     78.16    81.43  70.28   66.71  74.05       71.08
==========================  =======  =====  ======  =====  ==========  =========

The output driver's figures at T = 833 ps and 1250 ps are given in the next
table (output_driver_tb).

=========================  =======  =====  ======  =====  ==========  =========
Figure                     ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low
=========================  =======  =====  ======  =====  ==========  =========
duty_pct_t833              51.05    49.38  50.37   51.04  50.56       50.52
rise_20_80_ps_t833         23.25    29.05  17.13   12.94  19.56       18.88
sweep_narrowest_pct_t833   51.01    49.36  50.35   51.02  50.54       50.5
return_narrowest_pct_t833  51.05    49.37  50.37   51.04  50.56       50.52
runts_t833                 0        0      0       0      0           0
loss_to_low_ps_t833        48.68    54.9   35.73   28.9   41.02       37.88
duty_pct_t1250             50.7     49.61  50.25   50.7   50.38       50.35
runts_t1250                0        0      0       0      0           0
=========================  =======  =====  ======  =====  ==========  =========

The reference receiver's figures are given in the next table
(reference_receiver_tb).

==================  =======  ========  =======  ======  ==========  =========
Figure              ss_cold  ss        ff_hot   ff      tt_rc_high  tt_rc_low
==================  =======  ========  =======  ======  ==========  =========
delay_rise_ps       23.08    25.39     17.01    14.12   19.48       18.09
delay_fall_ps       23.44    25.09     17.66    15.2    20.01       18.72
duty_shift_1g2_pct  0.04403  -0.03585  0.07814  0.1302  0.06317     0.07623
input_cap_ff        0.3013   0.3096    0.4001   0.409   0.3488      0.3487
==================  =======  ========  =======  ======  ==========  =========

The divider's figures are given in the next table (tspc_divider_tb).

============  =======  =====  ======  =====  ==========  =========
Figure        ss_cold  ss     ff_hot  ff     tt_rc_high  tt_rc_low
============  =======  =====  ======  =====  ==========  =========
division_1g2  4        4      4       4      4           4
duty_1g2_pct  50.21    50.26  50.1    50.08  50.18       50.11
division_0g8  4        4      4       4      4           4
duty_0g8_pct  50.14    50.17  50.07   50.05  50.12       50.08
============  =======  =====  ======  =====  ==========  =========

5. Transistor loop
==================

The transistor loop ran once at ss_cold and once at ff_hot with command L of
section 3.2, which is what ``make crossing-loops`` runs. Each run measured its
blocks at the crossing, chose its code on the running line, let the logic
preset vctrl to vmid and ran until 10 reference periods after out_en, at
1.2 GHz and wire_scale 1. Both ran at a 3 ps largest step without a stall. At
ss_cold the bias lag measurement found no operating point at coarse step 3,
and the bench ran it again from a power-up, which it does wherever that
operating point fails. The figures are the schematic's, as the bench printed
them, and are given in the next table beside the block targets of the
architecture (section 4).

=================================  ==========  ==========  ======================
Figure                             ss_cold     ff_hot      Target
=================================  ==========  ==========  ======================
Code (coarse, band)                2, 1        0, 3
first_error_ps                     +46.97      -4.31       30 ps preset error
locked                             1           1
logic_cycles_to_out_en             9           6
static_phase_ps                    0.547       0.812       4 ps or less
worst_error_ps (lock window)       0.792       0.839       24 ps or less
worst_step_ps (lock window)        0.088       0.010
vctrl_lock_v                       0.3569      0.3293      vlow to vhigh
vlow, vhigh (V)                    0.2394,     0.2394,
                                   0.4256      0.4256
duty_pct                           51.10       50.39
Output intervals (ps)              99.1 to     100.9 to
                                   107.1       105.9
power_mw                           2.511       2.857
model_offset_ps                    -2.48       -0.64
step_error_pct                     6.30        23.37
Comparisons in the run             43          31
loop_cpu_s (loop transient)        525.0       457.0
cpu_s (bench)                      933.1       789.7
CPU-minutes, crossings.py          15.6        13.2        20 or less a corner
=================================  ==========  ==========  ======================

Both runs locked, with vctrl inside the pump's compliance span, four output
rises in every reference period of the lock window and a settled static phase
error below 1 ps. The logic raised out_en 9 and 6 logic cycles after pump_en.
The per-comparison decay of the error, read from errors.txt of each run, was
0.12 to 0.15 at ss_cold during the acquisition and 0.09 at ff_hot once the
error had left the start, inside the loop gain target of 0.04 to 0.15.

Two figures miss their targets or a limit. The first errors were +47.0 ps
and -4.3 ps against the 30 ps preset error that the code choice aims at. At
ss_cold the running line picked coarse 2, band 1, whose first error on the
running line was +44.4 ps, and at ff_hot coarse 0, band 3, at -5.0 ps.
step_error_pct was 23.4% at ff_hot against the specification's 20%, which
signoff applies at the CI corners alone. At ff_hot the step was only 4.3 ps, so
the model's difference of about 1 ps in the first comparisons is a large share
of it. At ff in CI (17f2edc) the same figure was 22.3%.

6. Failures
===========

6.1 Block targets
-----------------

The figures printed at a crossing that lie outside a block target of the
architecture are given in the next table, with the same figure at the CI
corners where it is known. delay_line_tb at ss_cold is left out, because its
line was not measured (section 7.1).

==================  ==========  ===========================  ======  =============  =========================
Bench               Corner      Figure                       Value   Target         At the CI corners
==================  ==========  ===========================  ======  =============  =========================
tuning              tt_rc_high  window_ratio_max             1.450   1.40 or less   1.369 at tt
tuning              ff_hot      overlap_min_pct              11.29   12 or more     16.58 at tt, 7.847 at ss
tuning              tt_rc_low   overlap_min_pct              9.637   12 or more     16.58 at tt, 7.847 at ss
tuning              ss_cold     drift_pct                    4.323   4 or less      4.47, 4.35, 5.68 (a)
tuning              tt_rc_low   drift_pct                    7.807   4 or less      4.47, 4.35, 5.68 (a)
tuning              ss_cold     supply_pct_per_mv            0.0912  0.08 or less   0.062, 0.117, 0.064 (a)
tuning              ff_hot      supply_pct_per_mv            0.1055  0.08 or less   0.062, 0.117, 0.064 (a)
tuning              tt_rc_low   supply_pct_per_mv            0.1054  0.08 or less   0.062, 0.117, 0.064 (a)
tuning              ff_hot      fine_step_min_pct            0.2927  0.3 or more    0.28 at ss (a)
tuning              tt_rc_low   fine_step_min_pct            0.2638  0.3 or more    0.28 at ss (a)
tuning              ss_cold     fine_step_max_pct            0.420   0.4 or less    0.41 at tt, 0.49 at ff (a)
tuning              tt_rc_high  fine_step_max_pct            0.4525  0.4 or less    0.41 at tt, 0.49 at ff (a)
delay_line_tb       tt_rc_high  loop_gain_vmid               0.1637  0.04 to 0.15   0.0737 at ss
phase_detector_tb   tt_rc_high  window_flip_pos_ps (T 833)   12.5    13 to 20 ps    12.5 at ff (b)
loop                ss_cold     first_error_ps               +46.97  30             none
loop                ff_hot      first_error_ps               -4.31   30             none
==================  ==========  ===========================  ======  =============  =========================

(a) At tt, ss and ff in the CI run of 17f2edc and its predecessors, as the
sign-off pending list gives them. These figures miss their targets at the CI
corners too. (b) In the runs of December 21 (section 8).

The detector bench steps the edge offset by 1 ps and prints the midpoint
between the last offset read inside the window and the first read outside, so
12.5 ps means that the window read outside at +13 ps. The negative side
flipped at -13.5 ps, and at T = 1000 and 1250 ps the window flipped at
±15.5 and ±18.5 ps.

Every other figure of a completed run at a crossing meets its target. The
tuning bench places fout_low between 1.01 and 2.28 GHz and fout_high between
6.98 and 12.9 GHz, against 3.05 and 5.0 GHz, with a coarse overlap of at least
117.8% and a coarse span of at least 2.89. The pump's currents stay within
1.82% of nominal over its compliance span, which reaches from 0.128 to 0.155 V
at the low end to 0.520 to 0.560 V at the high end, around vlow and vhigh of
0.239 and 0.426 V (0.252 and 0.448 V at tt_rc_high and tt_rc_low). Every
preset of bias_generator_start_tb settles within 2 mV in 5.90 ns or less, and
the worst preset error of preset_tb is 0.055 mV. The activity detector times
out between 5.38 and 6.38 ns. The drift monitor's vqlow and vqhigh lie a
quarter of the span inside vlow and vhigh, with no window, rail, toggle or
output error. The output duty lies between 50.25% and 51.05%, with no runt.
At tt_rc_high the detector's pulse limit lies within 0.980 to 1.002 of T/8 and
its overlap is 38.8 ps.

6.2 Failed and unmeasured runs
------------------------------

The runs that failed, or that completed without measuring their block, are
listed in the next table with what each means for the design.

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - Bench
     - Corner
     - Failure
     - Meaning for the design
   * - bias_fine_tb
     - ss_cold, tt_rc_low
     - The fine-code step transient stops at 20.013 ns, just after the
       20 ps edge of the fine code at 20 ns, with "Timestep too small;
       timestep = 6.25e-22" (node xbias.kref at ss_cold, vhigh at
       tt_rc_low). The figures after it are stale or invalid.
     - The fine step's size and time constant at these two crossings
       are unmeasured by this bench. The tuning bench and the loop bench
       measured the fine step there (section 4).
   * - delay_line_tb
     - ss_cold
     - Completes, but its line delays are not monotonic in vctrl and
       kdl_vmid is -1.46 ns/V (section 7.1).
     - Line gain, loop gain and line power are unmeasured at ss_cold.
       The loop bench locked there with a decay of 0.12 to 0.15 a
       comparison (section 5).
   * - delay_line_tb, bias_generator_start_tb
     - ss_cold (command R)
     - The 5 µs ramped start failed with "Transient op failed, timestep
       too small", and the analyses after it found no operating point.
     - None. The decks were set back to the 10 ns start.
   * - phase_detector_tb
     - ss_cold, ff_hot, tt_rc_low
     - Not run, for time (32 to 36 CPU-minutes a corner in the runs of
       December 21).
     - The pulse limit, overlap and window are unmeasured there by this
       bench. The loop bench measured them at ss_cold and ff_hot on the
       codes it searched for, with the window flipping at ±14.0 ps at
       T = 846 and 823 ps and at ±18.0 ps at T = 1231 and 1253 ps.
   * - delay_line_range_tb
     - ff (command F)
     - Two band-0 transients found no operating point, with "Transient op
       failed, timestep too small" from ngspice's own transient start, and
       the band-0 and band-1 delays at vhigh read 0. The other transients
       ran to their stop times without an abort.
     - The fastest end of the range at ff (-40 °C) is unmeasured by this
       bench. The deck needs the ramped start of section 2.1 at ff as well,
       which was not run for time. The tuning bench measured the range
       at ff (section 4.1).

7. Causes found
===============

7.1 Start at ss_cold
--------------------

At ss_cold the operating point of output_driver_tb ended with every node
voltage at NaN, vss included, after gmin stepping, source stepping and
ngspice's own transient start had failed, and the node set on its latch did not
help. In the runs of December 21 the same circuit found its operating point at
-20 °C but not at -30 °C or -40 °C, and at -40 °C it was found after a 10 ns
transient with the supplies ramped over 3 ns. The state that the benches expect
therefore exists at -40 °C, and the DC solver fails to reach it from zero.
phase_detector_tb starts from the same ramped transient at every corner, and
the canceller and combiner benches start from uic or from a node set.

In the runs of section 3, output_driver_tb and bias_generator_start_tb took two
operating points each from the ramped start at ss_cold, and delay_line_tb took
nine. The tuning bench needed none at ss_cold, ff_hot, tt_rc_high, tt_rc_low
or tt, nor did any of the three decks at ff_hot, tt_rc_high, tt_rc_low, tt, ss
or ff. The figures printed after a ramped start are given in the next table.

=======================  ==============  ===================================================
Bench                    Ramped starts   First figure after each
=======================  ==============  ===================================================
output_driver_tb         2               period_ps_t833, period_ps_t1250
bias_generator_start_tb  2               tau_b_c0_vrepn (the bias lag operating point and
                                         its first transient)
delay_line_tb            9               delay_b5_l3, delay_b8_l1, delay_b8_l4,
                                         delay_b10_l1, delay_b10_l4, delay_b12_l2,
                                         delay_b15_l1, delay_b15_l3, icp_sink_vmid
=======================  ==============  ===================================================

output_driver_tb, which holds no bias generator, printed the same 338 figures
at ss_cold with a 2 ps step in the ramp (command D). delay_line_tb did not come
out right. The bias generator's fine code reaches the starvers through the RC
at its kref node (about 0.4 µs, times res_scale and cap_scale), which a 10 ns
ramp leaves unsettled. At ss_cold the line delays of several bands are not
monotonic in vctrl, in runs with and without a ramped start (band 8 gives
1.220 ns at vmid and 1.243 ns at vhigh, band 12 gives 1.368 ns at vhigh and
1.494 ns at vdd), so the cause is not settled. The two line gain runs
25 mV either side of vmid on band 2 read 809 ps and 882 ps against 829 ps at
vmid, so kdl_vmid came out at -1.46 ns/V. A ramped start of 5 µs with a
0.5 ns largest step, run on both decks at ss_cold (command R), failed with
"Transient op failed, timestep too small", and the decks were set back to the
10 ns start. delay_line_tb at ss_cold therefore completes without measuring
the line, and bias_generator_start_tb's bias lag on coarse step 0 at ss_cold
comes from the same start.

7.2 Range bench abort
---------------------

Each band-15 transient of delay_line_range_tb ran at its 2 ps largest step to
a stop time of 6.4 ns, and the sum of those steps reached the stop time
2.5e-24 s short. ngspice took the remainder as its last step, found it below
its smallest step and aborted with "timestep too small" after the delays had
been measured. The node that the message names is where the check stopped,
not a cause. The transients of December 21 in the next table, with the
bench's line and bias at tt, show that the abort followed the stop time and
the largest step and neither the band nor the control voltage.

====  =======  =========  =============  ========
Band  vctrl    Stop time  Step, largest  Result
====  =======  =========  =============  ========
15    0        6.4 ns     2 ps, 2 ps     aborted
15    0        6.41 ns    2 ps, 2 ps     aborted
15    0        2 ns       2 ps, 2 ps     ended
0     0        6.4 ns     2 ps, 2 ps     aborted
0     0.35 V   6.4 ns     2 ps, 2 ps     aborted
0     0.35 V   4 ns       2 ps, 2 ps     ended
0     0.35 V   3 ns       2 ps, 2 ps     ended
0     0.35 V   6.4 ns     1 ps, 2 ps     aborted
0     0.35 V   6.4 ns     10 ps, 2 ps    aborted
0     0.35 V   6.4 ns     2 ps, 1.9 ps   ended
0     0.35 V   6.4 ns     2 ps, default  aborted
====  =======  =========  =============  ========

Both aborting stop times lie on the 2 ps grid. The bench now stops half a step
off it, at 2.001 ns and 6.401 ns, and keeps its 2 ps largest step, so the
waveforms up to the old stop time are those of before. It ended cleanly at every
corner it ran at, and at tt its 29 figures were identical to those of the
unchanged deck (section 3.4).

7.3 Pulse count of the enable sweep
-----------------------------------

output_driver_tb counts 51 or 52 rising edges of clk_out in its enable-sweep
window (sweep_pulses). The enable edges step by a twelfth of an output period,
and one of them lands within a few picoseconds of a falling edge of q, on which
the driver's two-flip-flop synchroniser samples, so the count depends on which
side of it the flip-flop resolves. The pulse_rise and pulse_fall figures of the
sweep stop one short where the count is 51. No pulse was cut short and no runt
was counted at any corner.

8. Earlier runs
===============

``make crossings`` first ran from December 21, 2026, 06:47 UTC, and was
completed on the same day in folders of its own, 503 CPU-minutes in all. Those
runs measured the 18 block benches of the time and the tuning bench at the four
crossings and at tt, ss and ff. They predate the bias generator's k·vdd/R
reference and its fine code, and bias_fine_tb, drift_monitor_tb and the
crossing runs of ref_lost_gap_tb, so the figures of sections 4 to 6 replace
them. In those runs the tuning bench, bias_generator_start_tb, delay_line_tb
and output_driver_tb found no DC operating point at ss_cold,
delay_line_range_tb aborted at its stop time at every corner, the detector
window flipped at +12.5 ps at T = 833 ps at tt_rc_high and at ff (target 13 to
20 ps), and delay_line_tb gave a loop gain of 0.160 at vmid at ff (target 0.04
to 0.15).

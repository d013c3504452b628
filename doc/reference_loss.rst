==========================================
Halm reference loss on the transistor top
==========================================

1. Bench
========

The gate bench (benches/gate/gate.py) runs the transistor top level
(spice/halm_top.sp with the delay line and edge combiner levels) with the
control logic through d_cosim, at the cells and corner header that signoff
supplies. Before the run the bench picks the code and the starting control
voltage from short block runs. The bias generator is swept in DC, one delay
cell between a driving and a load cell is timed for the 16 bands of each
coarse step at vmid, from the fastest step down until one has a band within
10% of T, and the kept coarse step is timed again at two more control
voltages. vctrl then starts by .ic where the chosen band's cell delay equals T.
The logic wrapper writes the band override, enable with search bypass, and a
lock count of 4 through the register port, and holds preset_mid off until the
first pump_en. Once that first entry has started it writes search bypass off
with the override kept, so every restart after a loss runs the window check
of the overridden band before the entry and the relock. The output latch
powers up with q high, and the supply ramps from 0 to vdd over 0.3 ns.

The run settings are listed in the next table.

=========================  ==============================================
Setting                    Value
=========================  ==============================================
Reference                  1.2 GHz at tt and ff, 0.8 GHz at ss
Reference edges            30 ps, through 50 ohm
Output load                20 fF sampler
Largest time step          4 ps at ss and 3 ps at tt, each then 2 ps after
                           a stalled run; 2 ps on Gear's rule at ff
Case start                 3 reference periods after out_en has risen
Return phase               0.37 T off the grid of the last edges
Wait after a return        12 reference periods after a stop, 6 after
                           missing edges, then out_en within 240
Bound on the first lock    160 reference periods
=========================  ==============================================

Every case of a corner runs in one transient, one after the other. A case
begins 100 ps after the reference edge that starts it (a rise for a stop held
high, a fall otherwise) by altering the reference source. When ngspice stalls
with the time step too small, the whole transient is repeated at the next
smaller largest step, and the step that finished is printed.

2. Case sets
============

The bench runs one of two case sets, or a list of cases from the whole set,
and prints which one ran (ci, all or listed). Every set measures and reports in
exactly the same way.

======  =============================================  ====================================================
Set     Selected by                                    Cases after the power-up with q high
======  =============================================  ====================================================
ci      default, as signoff runs it                    3 missing edges (ss and ff), one 20 ns stop held low
all     ``--cases all`` or ``GATE_CASES=all``          1, 2 and 3 missing edges (ss and ff), stops of 5 ns,
                                                       20 ns and 1 us, each held high and held low
listed  ``GATE_CASES=stop_1us_low,missing_2`` or the   the named cases of the corner's whole set, in the
        same list after ``--cases``                    order given
======  =============================================  ====================================================

In the ci set at tt and ff the run ends 3 reference periods after the return
of the stop, so its relock to out_en is not awaited. At ss the ci set awaits
it, through the window check. In the whole set and in a list every
relock is awaited, the last one included. Every run starts from reset, so the
power-up always runs first, and a list may name power_up_q_high only as its
first item. A list that names a case the corner's whole set does not hold (a
missing edge at tt, for example), holds an empty item or names a case twice
stops the bench before any simulation.

The largest time step is that of the settings table unless ``--max-step`` or
GATE_MAX_STEP gives another, which must lie between 0.5 and 4 ps and is then
taken on the trapezoidal rule. A stalled run is repeated at 2 ps only when it
started above 2 ps.

``make gate-sweep CORNER=tt|ss|ff`` (benches/gate/gate.mk) runs the whole set
through ``signoff sim signoff/halm.toml gate`` in a copy of the tree under
build/gate-sweep/CORNER, with GATE_CASES=all and the time-out of the gate
entry raised in that copy to 600 minutes. signoff passes GATE_CASES and
GATE_MAX_STEP through to the bench. The bench output is copied to gate.log in
the run folder. The make variables of the sweep are listed in the next table.

========  =======  ==========================================================
Variable  Default  Effect
========  =======  ==========================================================
CORNER    tt       corner of the run (tt, ss or ff)
CASES     all      ``all`` or a comma-separated list of cases, passed as
                   GATE_CASES
PART      (none)   run folder build/gate-sweep/CORNER-PART, so that parts of
                   one corner run side by side in copies of their own; a list
                   needs one
MAX_STEP  (none)   largest time step in seconds, passed as GATE_MAX_STEP
========  =======  ==========================================================

3. Figures
==========

hold_periods is the time from the last reference edge before a stop to the
last edge of clk_out, in nominal reference periods, where clk_out must stay low
from that edge up to the new out_en. When ref_lost does not rise in the stop
the hold ends at the return, and when the relock is not awaited it ends with
the run. min_pulse_pct is the narrowest high or low phase of clk_out between
two vdd/2 crossings, whatever out_en does, as a percentage of T/4. A missing
output period is a gap, not a narrow pulse. Both are the worst over the cases
of the corner. The specification requires the output held low within 16
nominal reference periods and no pulse narrower than 40% of an output period.

An output edge after the rise of ref_lost and before the new out_en, or an
output still high at the end of the hold, is printed as a hold of 1e9 periods.
An output rise before the first out_en gives 0%. The run stops at the first
output rise in either span, because that rise already fails the gate. Both
figures are then printed as failed, a hold of 1e9 periods and 0%, since the
cases after the rise were not run.

4. Runs
=======

Every run was made with ``signoff sim signoff/halm.toml gate --corner CORNER``
in a copy of the project tree; the date is the start of the run. Runs 1 to 5
were made with earlier forms of the bench: runs 1 and 2 with a ci set of one,
two and three missing edges and an awaited relock, runs 1 to 5 with a supply
that stepped to vdd at 0 s and a first largest step of 5 ps (4 ps at tt). The
last three runs are those of the present bench. The cpu_s column includes the
start point and every stalled attempt. The runs are listed in the next table.

===  ======  =================  ================  ============  =====  =================
Run  Corner  Set                Started (UTC)     Largest step  cpu_s  Rows
===  ======  =================  ================  ============  =====  =================
1    ss      ci (earlier form)  2026-12-21 07:44  5 ps          1088   met
2    tt      ci (earlier form)  2026-12-21 07:58  4 ps          986    not recorded
3    tt      ci                 2026-12-21 08:15  4 ps          810    met
4    ff      ci                 2026-12-21 08:15  2 ps          1178   loss_pulse missed
5    ss      ci                 2026-12-21 08:30  5 ps          571    met
6    ff      ci, present bench  2026-12-21 08:44  2 ps          1319   met
7    tt      ci, present bench  2026-12-21 08:44  4 ps          478    met
8    ss      ci, present bench  2026-12-21 09:18  4 ps          675    met
===  ======  =================  ================  ============  =====  =================

The ``.ci/run`` of commit 7afdb0a ran the present bench at the three corners
with the same figures as runs 6 to 8, in 373, 601 and 865 CPU-s; at ff it
stalled at 4 ps and went straight to 2 ps.

The ``.ci/run`` of commit 70d0910 ran the ci set with the hold read to the new
out_en, every output phase counted and the relock awaited at ss. Its cases are
listed in the next table (schematic). At tt the time step collapsed at
46.7 ns on the 4 ps run, after 212 CPU-s, and the run was repeated at 2 ps on
the trapezoidal rule; ff ran at 2 ps on Gear's rule.

======  ===============  ====  =========  =============  ================  =======
Corner  Case             Hold  Narrowest  ref_lost (ns)  Relock (ns)       CPU (s)
======  ===============  ====  =========  =============  ================  =======
tt      power_up_q_high        48.8                      out_en at 43.09   327
tt      stop_20ns_low    0.80  49.4       5.44           not awaited       192
ss      power_up_q_high        49.4                      out_en at 64.36   255
ss      missing_3              45.8                      stayed high       109
ss      stop_20ns_low    0.79  49.1       7.07           177.61            866
ff      power_up_q_high        47.8                      out_en at 46.40   357
ff      missing_3              42.4                      stayed high       144
ff      stop_20ns_low    0.76  48.9       3.93           not awaited       198
======  ===============  ====  =========  =============  ================  =======

The bench gave hold_periods 0.804, 0.791 and 0.759 and min_pulse_pct 48.76,
45.85 and 42.36 at tt, ss and ff, in 770, 1268 and 762 CPU-s. At ss no
clk_out edge came between the rise of ref_lost and the new out_en. With the
planted fault driver_enable, which ties the enable of the output driver high,
clk_out rose before the first out_en in the power-up case at every corner, and
each run stopped there with min_pulse_pct 0 after 122, 140 and 219 CPU-s.

The present ci set, which ends the runs at tt and ff 3 periods after the
return, waits 6 periods after missing edges and starts tt at 3 ps, was run
with ``signoff sim signoff/halm.toml gate --corner CORNER`` on the tree of
commit 7613c14. Its cases are listed in the next table (schematic).

======  ===============  ====  =========  =============  ================  =======
Corner  Case             Hold  Narrowest  ref_lost (ns)  Relock (ns)       CPU (s)
======  ===============  ====  =========  =============  ================  =======
tt      power_up_q_high        49.2                      out_en at 43.09   250
tt      stop_20ns_low    0.80  49.3       5.44           not awaited       122
ss      power_up_q_high        49.4                      out_en at 64.36   268
ss      missing_3              45.8                      stayed high       82
ss      stop_20ns_low    0.79  49.1       7.07           177.61            914
ff      power_up_q_high        47.8                      out_en at 46.40   413
ff      missing_3              42.4                      stayed high       85
ff      stop_20ns_low    0.76  49.0       3.93           not awaited       154
======  ===============  ====  =========  =============  ================  =======

The bench gave hold_periods 0.804, 0.792 and 0.762 and min_pulse_pct 49.16,
45.85 and 42.36 at tt, ss and ff, in 393, 1298 and 709 CPU-s. At ss no clk_out
edge came between the rise of ref_lost and the new out_en. With driver_enable
planted, each run stopped at the same output rise as before, at 24.62, 36.66
and 24.56 ns, and printed hold_periods 1e9 and min_pulse_pct 0, in 112, 139
and 212 CPU-s.

Run 2 measured its figures, but signoff did not record them because the bench
repeated ngspice's stall message in its output. The bench now words it
differently. Run 6 stalled at 4 ps (3.46 ns) and at 3 ps (33.2 ns) before the
2 ps run went through; the present bench goes from 4 ps straight to 2 ps. Two
runs of the whole set (ff and ss, with ``make gate-sweep``) were started with
the earlier bench and stopped before any case had finished.

The whole set was then run in parts on 2026-12-21 with ``make gate-sweep``
from the project root, each part in a copy of the tree of its own and at most
five parts at a time. A part runs the power-up and then its listed cases in one
transient, and awaits the relock after its last case. Each 1 us stop was given
a part of its own, because it costs the most, and the shorter cases of a
corner were run together. At ff every part started at a 2 ps largest step,
because runs at 4 ps and 3 ps stall there (section 6). The parts are listed in
the next table, with times in UTC. cpu_s is the bench's own figure and
includes the start point. A part that did not finish prints none, and the CPU
time of its ngspice run when it ended is given in parentheses instead.

=============  ======  ======================================================  =======  =====  ====  ======  ==================================
Part           Corner  Cases after the power-up                                Started  Ended  Step  cpu_s   Status
=============  ======  ======================================================  =======  =====  ====  ======  ==================================
tt-1us-low     tt      stop_1us_low                                            13:55    14:57  4 ps  3686    finished
tt-1us-high    tt      stop_1us_high                                           13:55    14:45  4 ps  (2940)  killed, out of memory, in the stop
tt-1us-high-2  tt      stop_1us_high                                           14:52    15:52  4 ps  3524    finished
tt-short       tt      stops of 5 and 20 ns held high and low                  14:57    15:20  4 ps  1361    finished
ss-1us-high    ss      stop_1us_high                                           13:55    14:54  4 ps  3548    finished
ss-1us-low     ss      stop_1us_low                                            14:45    15:46  4 ps  3624    finished
ss-short       ss      missing_1 to 3, stops of 5 and 20 ns held high and low  14:54    15:27  4 ps  1884    finished
ff-1us-high    ff      stop_1us_high                                           13:55    14:52  2 ps  (3370)  stopped in the stop
ff-1us-low     ff      stop_1us_low                                            13:55    14:52  2 ps  (3371)  stopped in the stop
ff-short       ff      missing_1 to 3, stops of 5 and 20 ns held high and low  14:52    15:46  2 ps  (3182)  every case ran, a log line unread
ff-short-2     ff      missing_1 to 3, stops of 5 and 20 ns held high and low  15:56    16:49  2 ps  3101    finished
ff-1us-high-2  ff      stop_1us_high                                           15:20    17:15  2 ps  (6676)  stopped in the relock
=============  ======  ======================================================  =======  =====  ====  ======  ==================================

The command of every part is listed in the next table.

=============  =====================================================================================================================================================
Part           Command
=============  =====================================================================================================================================================
tt-1us-low     ``make gate-sweep CORNER=tt PART=1us-low CASES=stop_1us_low``
tt-1us-high    ``make gate-sweep CORNER=tt PART=1us-high CASES=stop_1us_high``
tt-1us-high-2  ``make gate-sweep CORNER=tt PART=1us-high-2 CASES=stop_1us_high``
tt-short       ``make gate-sweep CORNER=tt PART=short CASES=stop_5ns_high,stop_5ns_low,stop_20ns_high,stop_20ns_low``
ss-1us-high    ``make gate-sweep CORNER=ss PART=1us-high CASES=stop_1us_high``
ss-1us-low     ``make gate-sweep CORNER=ss PART=1us-low CASES=stop_1us_low``
ss-short       ``make gate-sweep CORNER=ss PART=short CASES=missing_1,missing_2,missing_3,stop_5ns_high,stop_5ns_low,stop_20ns_high,stop_20ns_low``
ff-1us-high    ``make gate-sweep CORNER=ff PART=1us-high CASES=stop_1us_high MAX_STEP=2e-12``
ff-1us-low     ``make gate-sweep CORNER=ff PART=1us-low CASES=stop_1us_low MAX_STEP=2e-12``
ff-short       ``make gate-sweep CORNER=ff PART=short CASES=missing_1,missing_2,missing_3,stop_5ns_high,stop_5ns_low,stop_20ns_high,stop_20ns_low MAX_STEP=2e-12``
ff-short-2     ``make gate-sweep CORNER=ff PART=short-2 CASES=missing_1,missing_2,missing_3,stop_5ns_high,stop_5ns_low,stop_20ns_high,stop_20ns_low MAX_STEP=2e-12``
ff-1us-high-2  ``make gate-sweep CORNER=ff PART=1us-high-2 CASES=stop_1us_high MAX_STEP=2e-12``
=============  =====================================================================================================================================================

5. Results
==========

The figures per case are listed in the next table. They are from the
schematic. The hold is in reference periods and the narrowest phase in
percent of T/4. ref_lost is the time from the last edge to the rise of
ref_lost, and the relock is the time from the first returning edge to out_en.

======  ===  ===============  ====  =========  =============  ===============  =======
Corner  Run  Case             Hold  Narrowest  ref_lost (ns)  Relock (ns)      CPU (s)
======  ===  ===============  ====  =========  =============  ===============  =======
tt      7    power_up_q_high        48.9                      out_en at 46.42  288
tt      7    stop_20ns_low    0.82  49.7       5.44           not awaited      140
tt      2    stop_20ns_low    0.82  48.1       5.44           43.42            340
ss      8    power_up_q_high        49.4                      out_en at 69.36  361
ss      8    missing_3              46.2                      stayed high      129
ss      8    stop_20ns_low    0.80  49.5       7.07           not awaited      130
ss      1    missing_1              46.0                      stayed high      102
ss      1    missing_2              46.1                      stayed high      118
ss      1    missing_3              46.1                      stayed high      130
ss      1    stop_20ns_low    0.80  49.3       7.07           72.61            376
ff      6    power_up_q_high        47.7                      out_en at 46.40  525
ff      6    missing_3              44.4                      stayed high      230
ff      6    stop_20ns_low    0.77  48.9       3.93           not awaited      252
======  ===  ===============  ====  =========  =============  ===============  =======

The worst figures per corner of the present bench are listed in the next
table.

======  ============  =============  =====
Corner  hold_periods  min_pulse_pct  cpu_s
======  ============  =============  =====
tt      0.817         48.89          478
ss      0.801         46.24          675
ff      0.769         44.44          1319
======  ============  =============  =====

The figures per case of the parts of the whole set are listed in the next
table. They are from the schematic, as the bench printed them. The power-up
gave the same figures in every part of a corner, so it is listed once, from the
part named.

======  =============  ===============  ====  =========  =============  ===============  =======
Corner  Part           Case             Hold  Narrowest  ref_lost (ns)  Relock (ns)      CPU (s)
======  =============  ===============  ====  =========  =============  ===============  =======
tt      tt-short       power_up_q_high        48.9                      out_en at 46.42  225
tt      tt-short       stop_5ns_high    1.32  48.1       5.46           43.00            262
tt      tt-short       stop_5ns_low     0.82  48.1       5.44           40.09            234
tt      tt-short       stop_20ns_high   1.32  48.1       5.46           43.00            303
tt      tt-short       stop_20ns_low    0.82  48.1       5.44           43.42            298
tt      tt-1us-high-2  stop_1us_high    1.32  48.1       5.46           43.00            3259
tt      tt-1us-low     stop_1us_low     0.82  48.1       5.44           40.92            3396
ss      ss-short       power_up_q_high        49.4                      out_en at 69.36  335
ss      ss-short       missing_1              45.6                      stayed high      104
ss      ss-short       missing_2              45.8                      stayed high      146
ss      ss-short       missing_3              45.9                      stayed high      119
ss      ss-short       stop_5ns_high    1.30  47.1       never rose     stayed high      144
ss      ss-short       stop_5ns_low     0.80  45.3       never rose     stayed high      123
ss      ss-short       stop_20ns_high   1.31  48.8       7.08           73.24            460
ss      ss-short       stop_20ns_low    0.80  49.2       7.07           72.61            411
ss      ss-1us-high    stop_1us_high    1.30  49.2       7.08           73.24            3166
ss      ss-1us-low     stop_1us_low     0.80  49.2       7.07           73.86            3290
ff      ff-short-2     power_up_q_high        47.7                      out_en at 46.40  385
ff      ff-short-2     missing_1              44.6                      stayed high      133
ff      ff-short-2     missing_2              44.1                      stayed high      203
ff      ff-short-2     missing_3              44.1                      stayed high      196
ff      ff-short-2     stop_5ns_high    1.27  47.4       3.95           49.65            525
ff      ff-short-2     stop_5ns_low     0.77  48.1       3.93           50.07            491
ff      ff-short-2     stop_20ns_high   1.27  48.0       3.95           49.65            549
ff      ff-short-2     stop_20ns_low    0.77  48.1       3.93           50.07            565
======  =============  ===============  ====  =========  =============  ===============  =======

The worst figures of the whole set per corner are listed in the next table
as the bench printed them, beside the model's loss_hold_periods and
loss_min_pulse_pct. The model figures are those of the model bench in the
``.ci/run`` of commit 7afdb0a (Halm, section 3.7), and cover every case of the
whole set, the two 1 us stops at ff included.

======  =========  ============  ==============  ==========  =============  ===============  ===========
Corner  Cases run  hold_periods  Worst hold      Model hold  min_pulse_pct  Narrowest pulse  Model pulse
======  =========  ============  ==============  ==========  =============  ===============  ===========
tt      7 of 7     1.3225        stop_20ns_high  1.00        48.0732        stop_5ns_low     46.78
ss      10 of 10   1.30518       stop_20ns_high  1.00        45.3446        stop_5ns_low     47.50
ff      8 of 10    1.27306       stop_5ns_high   1.00        44.0755        missing_3        45.90
======  =========  ============  ==============  ==========  =============  ===============  ===========

In every stop the output stops about 1.3 reference periods after the last
reference rise. A stop held low ends on a fall, half a period after that rise,
so its hold reads half a period less than that of the same stop held high. The
model gives one period in every stop.

A 5 ns stop returns 5.725 ns after the last edge at tt and ff and 6.09 ns
after it at ss. On transistors ref_lost rises 5.44 to 5.46 ns after the last
edge at tt and 3.93 to 3.95 ns at ff, before the return, so the logic restarts
and out_en rises again after a relock. At ss ref_lost rises only after 7.07 ns,
so the loop keeps lock through the 5 ns stop and out_en stays high. In the
model a 5 ns stop returns before the time-out at tt and ss alike. The relock
after a return took 40.1 to 43.4 ns at tt, 49.7 to 50.1 ns at ff and 72.6 to
73.9 ns at ss, with the search bypassed by the registers.

6. Failures and cases not run
=============================

Run 4 gave 0% at ff in the power-up case. clk_out crossed vdd/2 once before
out_en rose, at 0.012 ns, and peaked at 0.389 V for about 3 ps (vdd/2 is
0.368 V), with every node at 0 V and the supply stepped to 0.735 V at 0 s.
With the supply ramped over 0.3 ns the output peaks at 0.26 V in the first
nanosecond and no output edge comes before out_en (run 6).

ngspice stalls with the time step too small at ff, with a singular matrix
reported at internal nodes of the pulse generators, the detector and the
line at 3.46 ns for a 4 ps step, and at 33.2 ns for 3 ps; the 2 ps run goes
through. A shunt of 1 TΩ on every node, a larger Newton iteration limit, a
looser reltol and the default solver did not move the 3.46 ns stall; Gear
integration moved it to 26.8 ns. The cause is not found.

A stop costs nearly as much as a running loop, because the largest step is
kept through it. A 1 us stop with its relock took 3259 and 3396 CPU-s at tt
and 3166 and 3290 CPU-s at ss at a 4 ps step, about 3.2 CPU-s per ns of stop.
At ff at 2 ps the 1 us stop held high took 5986 CPU-s from the rise of
ref_lost to the return, about 6 CPU-s per ns.

ngspice's memory grows with every time point of a run, by about 19 kB a
point, although the deck saves eight vectors. The ss part with the 1 us stop
held high ended at about 5.4 GB after 289,545 time points. The cause of the
growth was not isolated. The machine has 24 GB, shared with other work. At
14:45 the kernel ran out of memory and killed the ngspice run of tt-1us-high
(4.6 GB) in its stop, 49 minutes and about 2940 CPU-s after it started. The part was repeated as
tt-1us-high-2, which finished. A 1 us part at ff at 2 ps takes about 0.55
million time points, some 10.5 GB, so its two parts cannot run side by side
with the others. Both were stopped at 14:52, in their stops, after 3370 CPU-s of
ngspice each, and only the stop held high was started again (ff-1us-high-2).
That part reached the return at 6418 CPU-s, with 9.6 GB of memory, and was
stopped at 17:15, the end set for the sweep, after 6676 CPU-s of ngspice,
while the loop relocked. The whole part is estimated at about 7,100 CPU-s.

The first ff part of the shorter cases (ff-short) ran every case to the end
of its transient, but the bench stopped with "the run ended before case
stop_5ns_low was done". ngspice's unbuffered stderr had written a message into
the middle of the buffered gate_ready line of that case, so the line could not
be read. The bench now writes ngspice's stderr to gate.err, which it searches
for failures together with gate.log, and the part was repeated as
ff-short-2, which finished. Its figures agree with those recomputed from the
first part's waveforms.

The two 1 us stops at ff have not been completed on transistors. Neither run
reached its figures, so hold_periods and min_pulse_pct at ff cover the other
eight cases of the set. The model runs both stops at every corner (Halm,
section 3.7). Every other case of the whole set ran to its relock at every
corner.

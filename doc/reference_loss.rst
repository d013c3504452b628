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
cell between a driving and a load cell is timed for the 16 bands of every
coarse step at vmid, and the kept coarse step is timed again at two more
control voltages. vctrl then starts by .ic where the chosen band's cell delay
equals T. The logic wrapper writes the band override, search bypass and a lock
count of 4 through the register port and holds preset_mid off until the first
pump_en. The output latch powers up with q high, and the supply ramps from 0 to
vdd over 0.3 ns.

The run settings are listed in the next table.

=========================  ==============================================
Setting                    Value
=========================  ==============================================
Reference                  1.2 GHz at tt and ff, 0.8 GHz at ss
Reference edges            30 ps, through 50 ohm
Output load                20 fF sampler
Largest time step          4 ps, then 2 ps after a stalled run
Case start                 3 reference periods after out_en has risen
Return phase               0.37 T off the grid of the last edges
Wait after a return        12 reference periods, then out_en within 140
Bound on the first lock    160 reference periods
=========================  ==============================================

Every case of a corner runs in one transient, one after the other. A case
begins 100 ps after the reference edge that starts it (a rise for a stop held
high, a fall otherwise) by altering the reference source. When ngspice stalls
with the time step too small, the whole transient is repeated at the next
smaller largest step, and the step that finished is printed.

2. Case sets
============

The bench runs one of two case sets, and prints which one ran. Both sets
measure and report in exactly the same way.

===  =====================================  ====================================================
Set  Selected by                            Cases after the power-up with q high
===  =====================================  ====================================================
ci   default, as signoff runs it            3 missing edges (ss and ff), one 20 ns stop held low
all  ``--cases all`` or ``GATE_CASES=all``  1, 2 and 3 missing edges (ss and ff), stops of 5 ns,
                                            20 ns and 1 us, each held high and held low
===  =====================================  ====================================================

In the ci set the run ends 15 reference periods after the return of the stop,
so its relock to out_en is not awaited. In the whole set every relock is
awaited.

``make gate-sweep CORNER=tt|ss|ff`` (benches/gate/gate.mk) runs the whole set
through ``signoff sim signoff/halm.toml gate`` in a copy of the tree under
build/gate-sweep/CORNER, with GATE_CASES=all and the time-out of the gate
entry raised in that copy to 600 minutes. signoff passes GATE_CASES through to
the bench. The bench output is copied to build/gate-sweep/CORNER/gate.log.

3. Figures
==========

hold_periods is the time from the last reference edge before a stop to the
last falling edge of clk_out after which clk_out stays low through the stop,
in nominal reference periods. min_pulse_pct is the narrowest high or low
phase of clk_out between two vdd/2 crossings while out_en is high, as a
percentage of T/4. A missing output period is a gap, not a narrow pulse. Both
are the worst over the cases of the corner. The specification requires the
output held low within 16 nominal reference periods and no pulse narrower than
40% of an output period. An output still high at the return is printed as a
hold of 1e9 periods.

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
8    ss      ci, present bench  2026-12-21 09:18  4 ps             675    met
===  ======  =================  ================  ============  =====  =================

The ``.ci/run`` of commit 7afdb0a ran the present bench at the three corners
with the same figures as runs 6 to 8, in 373, 601 and 865 CPU-s; at ff it
stalled at 4 ps and went straight to 2 ps.

Run 2 measured its figures, but signoff did not record them because the bench
repeated ngspice's stall message in its output. The bench now words it
differently. Run 6 stalled at 4 ps (3.46 ns) and at 3 ps (33.2 ns) before the
2 ps run went through; the present bench goes from 4 ps straight to 2 ps. Two
runs of the whole set (ff and ss, with ``make gate-sweep``) were started with
the earlier bench and stopped before any case had finished.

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
kept through it. At tt a stop held low costs 2.4 to 3.9 CPU-s per ns, so each
1 us stop is expected to take about an hour. The 5 ns and 1 us stops, the
stops held high and the relock of every stop have not run on the present bench
at any corner (signoff/pending, gate_sweep). The model runs all of them at
every corner (README section 3.7).

=======================
Halm plan design review
=======================

1. Scope
========

The architecture of Halm was reviewed before design work by reviewers who had
no part in it and received only the specification and the plan. They worked
concrete cases by hand (headroom, range, stability and start-up at the worst
corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show. A second reading of the plan against the
specification added cases C1 to C6. After the first transistor loop the
revised plan was read once more by one independent reviewer, which added R15
to R19. The built design was then read at every corner, with tuning curves
measured at the supply and temperature extremes, which added R20 to R24, and
the revised plan once more by hand, which added R25 to R29. A whole sign-off
run of 0aea704 and its logs were then read, which added R30 to R36. Nothing
else in these reviews was simulated.
The plan was corrected for every finding, and the table below names the run
that now covers each one, or the row of signoff/pending that stands for it
until that run exists.

2. Findings
===========

Each finding is listed with its failing case, severity, fix and covering test.
The severities are fatal (the part cannot meet a limit or cannot run), serious
(a limit is at risk) and minor.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ref_pd passed one gate after tap 0, fb_pd one gate after tap 8 with
       another load, so lock set tap 8 one gate delay (15 to 35 ps) before the
       next tap-0 edge, against a 10 ps limit.
     - fatal
     - ref_pd and fb_pd are taken from the buffered tap 0 and tap 8 through
       identical AND gates with identical loads. Tap 0 carries a dummy pulse
       generator to match the load that tap 8 sees from the combiner.
     - Loop bench prints static_phase_ps (tap8(k) - tap0(k+1)) and the eight
       output intervals at tt, ss and ff, with wire_scale 1 and 2 (rows
       static_phase and static_phase_wire2).
   * - R2
     - On reference loss the logic clock stops, so a synchronised ref_lost
       never reaches the logic, vctrl rails and the output reopens into a
       drifted line.
     - fatal
     - ref_lost clears the canceller asynchronously, holds the detector in
       reset and clears the output driver's enable flip-flops in transistors.
       The logic's asynchronous reset from ref_lost is part of the logic.
     - Icarus reset test with ref_lost rising while clk_logic is stopped
       (row logic_reset) and logic-bench case reference_loss. Gate bench at
       tt, ss and ff (rows loss_hold and loss_pulse): a 20 ns stop held low,
       clk_out held low within 0.8 reference periods of the last edge and
       ref_lost raised after 3.9 to 7.1 ns. The model bench runs every stop
       (5 ns, 20 ns and 1 us, held high and low, return at a new phase) at
       every corner (rows loss_hold_model and loss_pulse_model). The relock
       after a return on transistors ran at tt and ss in the first gate runs.
       The whole set ran on transistors in parts on 2026-12-21 with make
       gate-sweep (doc/reference_loss.rst): every case with its relock at tt
       and ss, and every case but the two 1 us stops at ff (pending
       gate_sweep). clk_out was held low within 1.32 periods.
   * - R3
     - Even taps set the latch, so tap 8 left the output high through a loss
       and the enable latch could not close.
     - serious
     - Odd taps set and even taps reset, so the latch rests low. arm low
       clears the latch through clear_n.
     - Loop bench requires four output rises in every reference period, met
       at tt. Gate bench case power_up_q_high at tt, ss and ff: no output
       edge before out_en, first enabled pulse whole.
   * - R4
     - One missing edge left dn high for a whole period and moved the line by
       a·T, giving 22% output phases for about 13 cycles.
     - fatal
     - up and dn to the pump are cut off 100 ps after they rise.
     - The cut-off is now one delay cell on vbn, vbp and the band bits.
       Detector block bench: 0.97 to 1.01 of T/8 at tt, ss and ff for T of
       833 to 1250 ps. Gate bench case missing_3 at ss (0.8 GHz) and ff
       (1.2 GHz): narrowest phase 46.2% and 44.4%. Model bench: one to three
       missing edges at every corner, narrowest phase 45.9% (ff).
   * - R5
     - Starvers of 64 fins on 1 to 5 fF nodes ran in weak inversion, with a
       cell-delay sigma of 3 to 5 ps.
     - fatal
     - Shunt nodes of 100 to 400 fF, starvers at gm/Id of 10 V⁻¹ or less with
       many fins.
     - Delay-line block bench, and the mismatch bench at ss over ten seeds
       (rows det_jitter, det_jitter_wire2 and mismatch_seeds).
   * - R6
     - With 1 to 4 fF stage loads, doubled wire loads slowed band 0 by 37%.
     - fatal
     - The fix of R5 keeps wire loads under 3% of a cell node.
     - Tuning bench at every corner with wire_scale 2 (rows range_low_wire2
       to band_window_wire2): the range ends move by less than 1%.
   * - R7
     - The kit flip-flops' setup time ate the 15 ps window delay, so window
       never stayed high at ff and lock waited forever.
     - fatal
     - The window is specified as measured, and lock times out after 256
       logic cycles, retries once and then sets cal_fail.
     - Detector block bench and the model bench's detector measurement print
       the window edges at every corner. Logic-bench case window_never: one
       retry, then cal_fail.
   * - R8
     - The up and dn overlap of a kit-cell detector was 85 to 180 ps, so pump
       mismatch cost far more static phase error than budgeted.
     - serious
     - Hand-written detector with an overlap of 60 ps or less at ss.
     - Detector block bench prints the overlap: 38.0 ps at tt, 51.9 ps at
       ss, 28.8 ps at ff.
   * - R9
     - The window check preset vctrl to the rails, beyond the pump's
       compliance, so a band could pass with its lock point out of reach.
     - fatal
     - Presets go to vlow and vhigh at the pump's compliance limits.
     - Tuning bench states range and overlap at vlow and vhigh. Pump block
       bench holds both currents within 5% and matched within 2% over
       0.32 vdd to 0.68 vdd at every corner, beyond vlow and vhigh (0.36 and
       0.64 vdd). Loop bench refuses lock with vctrl outside vlow to vhigh.
   * - R10
     - Taps 1 and 8 saw other loads and edges than taps 2 to 7.
     - serious
     - A dummy input cell makes tap 0 and a dummy load cell follows tap 8.
     - Loop bench prints the eight output intervals, and the mismatch bench
       prints the spacing with no mismatch at ss.
   * - R11
     - The starved taps ramp at about 4 mV/ps, too slowly for the pulse
       generators.
     - serious
     - Every tap has an identical full-swing tap buffer, and only buffered
       taps reach the combiner and the canceller.
     - Loop bench requires four output rises in every reference period.
   * - R12
     - The band-search vote counted two synchronised late samples left from
       the previous trial.
     - serious
     - late is cleared with the detector's reset and the two stale samples
       are discarded.
     - Logic-bench case opposite_trials (three opposite answers in a row,
       passes).
   * - R13
     - Pump source mismatch on the overlap gave 25 to 40 ps of untrimmed
       static phase error over ten seeds.
     - serious
     - Pump sources and detector inputs sized for matching, overlap of 60 ps
       or less.
     - Offset bench at ss over ten seeds (stretch row static_phase_mismatch):
       worst seed 9.4 ps against 0.7 ps with no mismatch. The window sampler
       reads outside at the zero-charge error on two seeds (pending
       offset_window).
   * - R14
     - Six transistor loop runs at 18 to 45 CPU-minutes each put CI at 40 to
       60 minutes.
     - serious
     - Pump bias follows the line current so the loop gain stays in range,
       a 30 ps preset error and a fixed run length.
     - Loop bench prints loop_cpu_s and cpu_s at every corner: 412 to
       472 s and 704 to 757 s at wire_scale 1 (3 ps step, 10 periods after
       out_en, .ci/run of 7afdb0a), under the 30 minutes that would call
       for the two-run fallback.
   * - C1
     - A lock window narrower than the allowed static phase error: at ss an
       8 ps window and 9 ps of error from pump mismatch keep window low, so
       a good part times out into cal_fail.
     - serious
     - The window is designed to flip at 13 to 20 ps, its own mismatch
       included.
     - The window delay is a starved stage on vbp with band capacitors, so
       it follows T. The model bench's detector measurement gives 14 and
       18 ps at tt and ss for T near 850 and 1250 ps, 10 to 18 ps at ff, and
       up to 22.5 ps at ss with wire_scale 2. The offset bench reads window
       at the settled error on every seed at ss, and it reads outside on two
       of ten seeds (pending offset_window).
   * - C2
     - A band that passes the window check with 0.2% margin sticks at a
       control rail when supply or temperature then speeds the line by 5%.
     - serious
     - Check presets are to be placed inside the compliance limits by the
       drift over supply and temperature, with band overlap sized for it.
     - Pending drift_in_lock.
   * - C3
     - A single enable latch can pass a runt when out_en rises as q rises.
     - serious
     - out_en passes two flip-flops clocked by falling q, cleared by
       ref_lost, ahead of the AND gate.
     - Output driver block bench sweeps the enable edge over twelve phases
       of an output period, rising and falling: narrowest pulse 50.5% at tt,
       49.4% at ss, 50.7% at ff. The gate bench opens the gate once after
       each power-up on the whole top at tt, ss and ff, with no runt.
   * - C4
     - A search restart disarms the canceller on the same edge that lowers
       out_en, so arm low cuts a high phase of clk_out.
     - serious
     - The logic lowers out_en first and holds arm and band until the driver
       has closed, two logic cycles later.
     - Logic-bench case stop_sequencing, also checked inside every other
       case. No transistor run makes a search restart yet (pending
       gate_restart).
   * - C5
     - A reference gap near the time-out gives a runt ref_lost that resets
       some blocks and not others.
     - serious
     - ref_lost is to be latched once it trips and released only after out_en
       and arm are low and edges have returned.
     - Logic-bench case ref_lost_latch: a 0.3 ns ref_lost pulse resets the
       sequencer and restarts the search. The reference gap sweep on
       transistors (make ref-lost-gap, README section 3.7) finds that at tt,
       ss and ff the logic takes the loss at a shorter gap than the driver
       (by 0.6 to 3.9 ps) and the driver at a shorter gap than the canceller
       (by 1.6 to 10.5 ps), so a gap near the time-out never clears the
       canceller while the logic runs. The logic's input is read at vdd/2.
   * - C6
     - An overridden band that skips the window check can lock at 2T, with
       lock high and half the output frequency.
     - fatal
     - An overridden band is window-checked too, and a failing one sets
       cal_fail with the output gated.
     - Logic bench case override_window: an override whose window check
       fails is refused and sets cal_fail with out_en low (passes).
   * - R15
     - With the pump bias following the line current, the loop gain follows
       the band's node capacitance: about 0.2 in band 15 and over the 40 MHz
       limit at ff, about 0.06 in band 0.
     - serious
     - The loop capacitor is a fixed part plus 1:2:4:8 units switched by
       band[3:0] in the ratio of the line delay over the bands.
     - Model bench prints the loop gain and the bandwidth at every coarse
       step, band and frequency: worst 21.9 MHz at tt, 16.6 MHz at ss,
       23.6 MHz at ff (row loop_bandwidth). Loop capacitor block bench.
   * - R16
     - The loop bench wrote registers during reset, when clk_logic is
       stopped, and the sequencer's vmid preset erased the bench's preset.
     - serious
     - The sequencer idles after reset release until enable is written. The
       loop bench writes the code, bypass, the shortest lock count and then
       enable, and takes the logic's own vmid preset as the step.
     - Loop bench prints the first error, the logic cycles from pump_en to
       out_en and step_error_pct at every corner (rows lock_corners,
       model_agreement).
   * - R17
     - The CPU table was mis-added and the loop runs with the logic's reset
       and lock count would not finish on a 2-core machine in 120 minutes.
     - serious
     - Budget table re-added to 195 CPU-minutes. The loop bench shortens the
       lock count through its register and ends 10 logic cycles after
       out_en. The wire_scale 2 runs start at the control voltage the model
       settles to.
     - Every bench prints cpu_s and .ci/run prints its CPU total. The
       wire_scale 2 loop runs exceed their 10-minute line (pending
       wire2_cpu).
   * - R18
     - The model's early pulse was min(\|e\|, L) + o, so its net width
       saturated at L instead of L - o.
     - serious
     - Pulses min(\|e\| + o, L) and min(o, L), each from its own rise.
     - Model unit tests (make model-test) check both widths and catch the
       slip. README section 3.7 sets the model's missing-edge cases beside
       the gate bench's.
   * - R19
     - Within about 2 ps of D(c, 15, vlow) = T the coarse trial and the
       later window check of band 15 can disagree and run the code off the
       top into cal_fail.
     - serious
     - A coarse step is kept only if band 14 at vlow reads late.
     - Logic bench case margin_band places T within 2 ps of D(c, 15, vlow)
       with a sampler that reads each way: 36 runs lock, none ends in
       cal_fail.
   * - R20
     - A locked loop cannot follow supply or temperature drift: a code's
       delay at vmid moved 22 to 25% over the supply range and 7 to 13% over
       temperature at tt, against a band span of 1.27 to 1.31, so the loop
       rails and the search restarts with the output gated.
     - fatal
     - The bias generator's reference current is k·vdd/R. A drift monitor
       compares vctrl with vqlow and vqhigh, and the logic moves a 64-step
       fine code one step at a time in lock, never lowering out_en.
     - Model bench drift runs, 36 a corner (rows drift_hold and
       drift_margin): no restart, least margin 18.86, 14.40 and 16.42% at tt,
       ss and ff in the signoff run of 4afa7f8 on 2026-12-21 (model). Tuning
       bench drift_pct 4.47, 4.35 and 5.68% against the 4% target (pending
       bias_drift). make drift-ramp on transistors at tt (doc/drift.rst).
   * - R21
     - Nothing rejected the supply: 7 mV of 100 MHz ripple moved tap 8 by
       13.3 ps, above the loop's bandwidth.
     - serious
     - The same k·vdd/R reference, with the fine code's ramp capacitor split
       between vdd and vss so that ripple still reaches the reference.
     - Supply bench at tt: sij_pp_ps 1.13 ps (stretch row supply_jitter, 6
       ps), 2.69 ps with the ripple on the bias generator alone and 1.48 ps
       on the cells alone. Tuning bench supply_pct_per_mv 0.062, 0.117 and
       0.064%/mV at tt, ss and ff against 0.08 (pending bias_supply).
   * - R22
     - The lock window reads outside at the settled error on two of ten
       seeds at ss, and at ff no seed is run.
     - fatal
     - Window 13 to 20 ps with mismatch included, samplers sized for
       matching, both window edges in the model.
     - Offset bench at ss and ff in the .ci/run of 1c40b64 (schematic):
       every seed reads inside 2 ps either side of its own settled error
       (row lock_detect_seeds, 10 of 10 at both), nominal edges +14.5 and
       -14.5 ps at ss and +14.5 and -15.5 ps at ff at 1.2 GHz. The flip
       points' sigma over the seeds was 1.04 ps at ss and 0.70 ps at ff in
       the offset bench of the .ci/run of 96020aa (make window-sigma runs
       it since). The model takes window_early_ps and window_late_ps. The
       window tracks T and reaches 22.0 ps at ss and 24.5 ps at ff on the
       0.8 GHz codes, above the 20 ps target (pending offset_window).
   * - R23
     - The deterministic jitter figure sets tap 8 to T, not to each part's
       own settled error, and leaves out the canceller's load on the taps.
     - serious
     - dj_pp_ps with each seed's own settled error and every tap load of
       halm_top.
     - Mismatch bench at ss in the .ci/run of 1c40b64 (schematic): each
       seed's line at T plus its own settled error from the same draws,
       with the canceller driving line_in and every wire load of halm_top,
       and the detector and pump on the nominal line and the worst seed:
       dj_pp_ps 3.23 ps, 3.82 ps with doubled wire loads (rows det_jitter
       and det_jitter_wire2). The eighth interval's shortening in the top
       comes from the canceller's gates and the detector's and pump's kicks
       on vbn and vbp (doc/failures/mismatch_tap_loads.md).
   * - R24
     - step_error_pct does not depend on the step's size, so a model with
       50% too much loop gain passes.
     - serious
     - gain_error_pct judged beside step_error_pct on period steps.
     - Loop bench at tt, ss and ff in the .ci/run of 1c40b64 (schematic):
       12 ps period steps in lock, gain_error_pct 20.97% at tt, 11.76% at ss
       and 19.80% at ff, against 20% (row model_gain, pending at tt
       after five recorded attempts, doc/failures/model_gain.md);
       step_error_pct 13.99, 13.32 and 13.97% (row model_agreement, met).
   * - R25
     - A sudden fine step keeps window low past the loss count on a part
       whose settled error lies near a window edge.
     - fatal
     - Each fine step reaches the line as a ramp, and the tracker waits 32
       logic cycles between steps.
     - bias_fine_tb: one step's time constant 200 to 340 ns at tt, 288 to
       479 ns at ss, 128 to 219 ns at ff (schematic). Model bench drift runs
       with that ramp (rows drift_hold and drift_margin). Every seed's window
       reads inside 2 ps either side of its settled error at ss and ff
       (row lock_detect_seeds, offset bench in the .ci/run of 1c40b64).
   * - R26
     - With each part's own offset counted the jitter budget does not
       close.
     - serious
     - Line pattern 6 ps or less and static error under mismatch 4 ps or
       less by sizing for matching.
     - Offset and mismatch benches at ss in the .ci/run of 1c40b64
       (schematic): worst static error 2.48 ps (seed spruce; row
       static_phase_mismatch), and 3.12 ps with doubled wire loads; line and
       combiner pattern at T 4.10 ps, and 5.57 ps with doubled wire loads,
       after the tap buffers were widened
       (doc/failures/mismatch_tap_buffer_pattern.md) and the canceller's
       gates, the detector's inputs and the pump's sources sized for
       matching (doc/failures/offset_matching.md).
   * - R27
     - A reference phase step reaches a DLL's loop as one comparison, equal
       in model and transistors by construction.
     - serious
     - Period steps of 12 ps in lock.
     - The loop bench lengthens the period by 12 ps ten periods after
       out_en and restores it 30 periods later, at every corner, and the
       model runs the same periods. tests/test_measure.py shows that a
       response with 1.5 times the loop gain fails gain_error_pct (50%).
   * - R28
     - vlow, vmid, vhigh and the monitor's levels are fractions of vdd, so
       a drift model that moves only the line's delay misjudges the margin.
     - serious
     - The ladder levels, the monitor's switching levels, the fine step and
       the pump currents are measured at each supply and temperature extreme
       and interpolated along a ramp.
     - Model bench drift runs (parameter file sections a condition).
       make drift-ramp sets the transistor supply ramp at tt beside the model
       on the same ramp (doc/drift.rst).
   * - R29
     - The CPU table left out the drift runs, the canceller and pump decks
       and the faults that run in CI.
     - serious
     - Every CI job listed with a line from measured runs.
     - Every bench prints cpu_s and .ci/run prints its CPU total (README,
       section 5). The model bench with its drift runs took 393, 376 and
       427 CPU-s at tt, ss and ff in the signoff run of 4afa7f8, under its
       8-minute line.
   * - R30
     - The loop and model benches of a corner shared one parameter file under
       build/, the second waiting on a lock for the first, so a wrong block
       measurement agreed with itself.
     - serious
     - Each bench measures its own blocks; the loop bench measures what its
       step needs at the corner's own condition.
     - The shared file and its lock are removed. tests/test_blocks.py runs the
       loop bench's parameter writer in an empty folder and shows that it opens
       nothing else under build/. Loop and model benches in the .ci/run of
       70d0910.
   * - R31
     - At 200 CPU-minutes a 2-core machine needs over 100 minutes against the
       120 at which CI stops, and a bench beside another runs at half speed.
     - serious
     - A budget of 150 CPU-minutes, each bench's time limit at least twice its
       CPU time, benches not about acquisition started from the preset code.
     - .ci/run prints each bench run's cpu_s and the total against 150. Not
       met: the two-core .ci/run of 8e83406 took 219.9 CPU-minutes in 113.3
       minutes (README, section 5; signoff/pending, ci_cpu, two_core and the
       per-bench rows).
   * - R32
     - The window tracks T, so no sizing holds it within 13 to 20 ps over 0.8
       to 1.2 GHz.
     - serious
     - The window is a share of T, between three sigma of the flip points plus
       the worst settled error plus 2 ps and 2% of T.
     - Offset bench at ss and ff, with the window at 1.2 GHz and on the 0.8 GHz
       code (signoff/pending, offset_window; doc/failures/window_share.md).
   * - R33
     - The model's detector and pump used DC currents times pulse width, and
       gain_error_pct read 20.97% at tt.
     - serious
     - The model takes the measured charge per comparison against phase error,
       both signs, at vmid, from a transient sweep of the detector, pump and
       loop capacitor.
     - Model and loop benches (benches/loop/pump_charge.py). Not met at tt:
       the measured charge is within 6 to 16% of the DC estimate and alike on
       both sides (signoff/pending, model_gain; doc/failures/model_gain.md).
   * - R34
     - The tracker returned the fine code to 32 whenever pump_en was low, so a
       search after tracking ran on a line still ramping back.
     - serious
     - The tracked fine code is kept through restarts and a lost reference,
       and returns to 32 on rst_n or a new enable.
     - Model restart cases (rows restart_out_en, restart_relock,
       restart_cal_fail); logic bench cases fine_kept and fine_new_enable. The
       old logic also passed the model cases (doc/failures/tracker_fine_restart.md).
   * - R35
     - The loss rows could not see the output gate, so a driver with its enable
       stuck high passed both.
     - serious
     - The hold runs to the new out_en with clk_out quiet, any edge between
       ref_lost and the relock fails, every phase counts, and one corner runs
       the relock on transistors.
     - Gate bench with the relock awaited at ss; model hold measured the same
       way; planted fault driver_enable caught by loss_pulse at every corner
       (doc/failures/gate_hold_blind.md, model_loss_hold.md).
   * - R36
     - At ss the static phase error was read after 54 comparisons while the
       error still fell.
     - serious
     - The static phase error is the fitted asymptote of the acquisition and
       of each period step, with a settled test of 0.2 ps on the remaining
       decay.
     - tests/test_measure.py cuts a decay with a = 0.035 from +47 ps at 54
       comparisons; the loop bench prints the three settled errors. The
       doubled-load run at ss, refused by the test while vctrl drifted before
       pump_en, now holds vctrl at its start and settles (0.35 ps in signoff
       sim loop of 8e83406, doc/failures/loop_cpu.md).

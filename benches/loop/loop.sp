Halm transistor loop with the control logic through d_cosim
* ----------------------------------------------------------------------------
* loop.sp  Whole transistor loop from reset to lock
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* run settings
* ----------------------------------------------------------------------------
.param ref_ghz       = 1.2
.param ref_edge      = 30p
.param ref_start     = 0.5n
.param reset_end     = 2n
.param source_ohms   = 50
.param sampler       = 20f
.param vctrl_start   = 0
.param after_periods = 40
.param end_on_pump   = 0
.param stop_time     = 150n
.param max_step      = 3p
.param unlocked_time = 125n
.param step_ps       = 12
.param step_after    = 10
.param step_periods  = 30
.param end_periods   = 30

* corner, cells and the settings of this run, written by loop.py; they override the lines above
.include loop_setup.sp

.param ref_period = {1n / ref_ghz}
.csparam after_time  = {after_periods * ref_period}
.csparam pump_end    = {end_on_pump}
.csparam half_vdd    = {vdd / 2}
.csparam supply_v    = {vdd}
.csparam ref_per     = {ref_period}
.csparam long_per    = {ref_period + step_ps * 1p}
.csparam first_rise  = {ref_start}
.csparam edge        = {ref_edge}
.csparam unlocked    = {unlocked_time}
.csparam step_wait   = {step_after}
.csparam step_count  = {step_periods}
.csparam end_count   = {end_periods}

* ----------------------------------------------------------------------------
* analog top level
* ----------------------------------------------------------------------------
xtop ref_pad clk_out rst_n en coarse0 coarse1 band0 band1 band2 band3
+    fine0 fine1 fine2 fine3 fine4 fine5
+    preset_mid preset_fast preset_slow pump_en arm out_en
+    clk_logic late window ref_lost drift_low drift_high vdd 0 halm_top

* supply and reference
vsupply vdd     0       {vdd}
vsource source  0       pulse(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_period / 2 - ref_edge} {ref_period})
rsource source  ref_pad {source_ohms}
venable en      0       {vdd}
vreset  rst_n   0       pwl(0 0 {reset_end} 0 {reset_end + ref_edge} {vdd})

* sampler load
csampler clk_out 0 {sampler}

* ----------------------------------------------------------------------------
* control logic
* ----------------------------------------------------------------------------
* loop_logic.vvp is compiled by loop.py from halm_logic and its bench-side wrapper
ainputs [clk_logic rst_n ref_lost late window drift_low drift_high]
+       [dclk_logic drst_n dref_lost dlate dwindow ddrift_low ddrift_high] sense
alogic  [dclk_logic drst_n dref_lost dlate dwindow ddrift_low ddrift_high]
+       [dcoarse1 dcoarse0 dband3 dband2 dband1 dband0 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+        dpreset_mid dpreset_fast dpreset_slow dpump_en darm dout_en dlock dcal_fail] control
aoutputs [dcoarse1 dcoarse0 dband3 dband2 dband1 dband0 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+         dpreset_mid dpreset_fast dpreset_slow dpump_en darm dout_en dlock dcal_fail]
+        [coarse1 coarse0 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+         preset_mid preset_fast preset_slow pump_en arm out_en lock cal_fail] drive

* XSPICE bridges default to 1 ns, so every delay is given
.model sense   adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model control d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1p
.model drive   dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p

* lock and cal_fail reach no block, so they get their own wire loads
cw_lock     lock     0 {1f * cap_scale * wire_scale}
cw_cal_fail cal_fail 0 {1f * cap_scale * wire_scale}

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* Bistable blocks defeat a DC operating point, so every node starts at 0 V.
* vctrl_start is used only while the bench holds the logic's vmid preset off.
.ic v(xtop.vctrl)={vctrl_start}
.option method=trap
.tran 1p {stop_time} 0 {max_step} uic

.control
set num_threads=1
* ngspice lowers trtol to 1 when XSPICE devices are present. Keeping the default of 7, as in
* runs without the logic, saves about a third of the CPU time of the interval before arm.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xtop.tap0) v(xtop.tap8) v(xtop.ref_pd) v(xtop.fb_pd) v(clk_out) v(xtop.vctrl)
+    v(xtop.vlow) v(xtop.vmid) v(xtop.vhigh) v(clk_logic) v(late) v(window) v(ref_lost)
+    v(preset_mid) v(pump_en) v(arm) v(out_en) i(vsupply)

if pump_end > 0
* wire_scale 2: run to pump_en, then a fixed span after it
  stop when v(pump_en) > $&half_vdd
  run
  let mark_time = time[length(time) - 1]
  if v(pump_en)[length(time) - 1] > half_vdd
    echo stop signal rose at $&mark_time s
    let end_time = mark_time + after_time
    delete all
    stop when time > $&end_time
    resume
  else
    echo stop signal never rose
  end
else
* wire_scale 1: run to out_en, then two reference period steps
* The pulse source is altered in a low phase with its delay on the next rising
* edge, so the edge before the change keeps its place and the new period starts
* there. The analysis time is printed after each part.
  stop when v(out_en) > $&half_vdd
  stop when time > $&unlocked
  run
  rusage time
  let mark_time = time[length(time) - 1]
  if v(out_en)[length(time) - 1] > half_vdd
    echo stop signal rose at $&mark_time s
    let step_edge  = ceil((mark_time + step_wait * ref_per - first_rise) / ref_per)
    let step_time  = first_rise + step_edge * ref_per
    let long_high  = long_per / 2 - edge
    let short_high = ref_per / 2 - edge
    let back_time  = step_time + step_count * long_per
    let end_time   = back_time + end_count * ref_per
    let pause_time = step_time - ref_per / 4
    delete all
    stop when time > $&pause_time
    resume
    rusage time
    alter @vsource[pulse] = [ 0 $&supply_v $&step_time $&edge $&edge $&long_high $&long_per ]
    echo period step at reference edge $&step_edge
    let pause_time = back_time - ref_per / 4
    delete all
    stop when time > $&pause_time
    resume
    rusage time
    alter @vsource[pulse] = [ 0 $&supply_v $&back_time $&edge $&edge $&short_high $&ref_per ]
    echo period restored after $&step_count long periods
    delete all
    stop when time > $&end_time
    resume
    rusage time
    echo run ended at $&end_time s
  else
    echo stop signal never rose
  end
end

wrdata waves.txt v(xtop.tap0) v(xtop.tap8) v(xtop.ref_pd) v(xtop.fb_pd) v(clk_out) v(xtop.vctrl)
+    v(xtop.vlow) v(xtop.vmid) v(xtop.vhigh) v(clk_logic) v(late) v(window) v(ref_lost)
+    v(preset_mid) v(pump_en) v(arm) v(out_en) i(vsupply)
rusage
.endc
.end

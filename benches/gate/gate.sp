Halm reference-loss bench with the control logic through d_cosim
* ----------------------------------------------------------------------------
* gate.sp  Transistor top through stops, missing edges and returns
* ----------------------------------------------------------------------------

* corner, cells, code and reference settings of this run, written by gate.py
.include gate_setup.sp

* ----------------------------------------------------------------------------
* analog top level
* ----------------------------------------------------------------------------
xtop ref_pad clk_out rst_n en coarse0 coarse1 band0 band1 band2 band3
+    fine0 fine1 fine2 fine3 fine4 fine5
+    preset_mid preset_fast preset_slow pump_en arm out_en
+    clk_logic late window ref_lost drift_low drift_high vdd 0 halm_top

* supply and reference; the control section alters vsource to make each case
* The supply ramps over 0.3 ns. A step with every node at 0 V drove clk_out to
* 0.39 V for 3 ps at ff, before the driver's own nodes had settled.
vsupply vdd     0       pwl(0 0 0.3n {vdd})
vsource source  0       pulse(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_period / 2 - ref_edge} {ref_period})
rsource source  ref_pad {source_ohms}
venable en      0       {vdd}
vreset  rst_n   0       pwl(0 0 {reset_end} 0 {reset_end + ref_edge} {vdd})

* sampler load
csampler clk_out 0 {sampler}

* ----------------------------------------------------------------------------
* control logic
* ----------------------------------------------------------------------------
* gate_logic.vvp is compiled by gate.py from halm_logic and its bench-side wrapper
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
.model control d_cosim simulation="ivlng" sim_args=["gate_logic.vvp"] delay=1p
.model drive   dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p

* lock and cal_fail reach no block, so they get their own wire loads
cw_lock     lock     0 {1f * cap_scale * wire_scale}
cw_cal_fail cal_fail 0 {1f * cap_scale * wire_scale}

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* Every node starts at 0 V except vctrl, placed near lock, and the latch, which
* powers up set so that the clear on arm is exercised.
.ic v(xtop.vctrl)={vctrl_start} v(xtop.q)={vdd} v(xtop.qb)=0
.option method=trap klu

* No tmax is given, so the largest step is the print step, kept through every
* stop as well, because ngspice reads its step limit only when the run starts.
.tran {max_step} {stop_time} uic

* the case sequence, written by gate.py
.include gate_control.sp
.end

Halm loop closed on behavioural blocks
.include header.spice

.include spice/halm_top.sp
.include spice/delay_line.sp
.include spice/edge_combiner.sp
.include spice/behavioural/reference_receiver.sp
.include spice/behavioural/first_edge_canceller.sp
.include spice/behavioural/delay_cell.sp
.include spice/behavioural/bias_generator.sp
.include spice/behavioural/phase_detector.sp
.include spice/behavioural/charge_pump.sp
.include spice/behavioural/loop_capacitor.sp
.include spice/behavioural/pulse_generator.sp
.include spice/behavioural/set_reset_latch.sp
.include spice/behavioural/output_driver.sp
.include spice/behavioural/activity_detector.sp
.include spice/behavioural/tspc_divider.sp
.include spice/behavioural/drift_monitor.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param fref   = 1.2g
.param tref   = {1/fref}
.param tedge  = 30p
.param tstart = 0.2n
.param tarm   = 12n
.param tstop  = 64n

* The band is held fixed, so it is picked per corner to keep 1.2 GHz inside
* the model line's range at vlow and vhigh.
.param band   = {cap_scale > 1.1 ? 0 : (cap_scale < 0.9 ? 10 : 4)}
.param bit0   = {band - 2*floor(band/2)}
.param bit1   = {floor(band/2) - 2*floor(band/4)}
.param bit2   = {floor(band/4) - 2*floor(band/8)}
.param bit3   = {floor(band/8)}

* vctrl preset for a line 30 ps slower than one reference period
.param vstart = 0.3426

* The deck powers up from 0 V, since transistor blocks swapped in for their
* stand-ins can defeat a DC operating point.
Vdd     vdd      0  pwl(0 0 1n {vdd})
Vss     vss      0  0

Vref    ref_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2 - tedge} {tref})
Rref    ref_src  ref_pad  50

* logic outputs held at their closed-loop values
Vrst_n       rst_n        0  {vdd}
Ven          en           0  {vdd}
Vcoarse0     coarse0      0  {vdd}
Vcoarse1     coarse1      0  {vdd}
Vband0       band0        0  {bit0*vdd}
Vband1       band1        0  {bit1*vdd}
Vband2       band2        0  {bit2*vdd}
Vband3       band3        0  {bit3*vdd}
Vpreset_mid  preset_mid   0  0
Vpreset_fast preset_fast  0  0
Vpreset_slow preset_slow  0  0
Vpump_en     pump_en      0  {vdd}
Vout_en      out_en       0  {vdd}
Varm         arm          0  pwl(0 0 {tarm} 0 {tarm + tedge} {vdd})

* ----------------------------------------------------------------------------
* loop
* ----------------------------------------------------------------------------
xhalm ref_pad clk_out rst_n en coarse0 coarse1 band0 band1 band2 band3
+     vss vss vss vss vss vdd
+     preset_mid preset_fast preset_slow pump_en arm out_en
+     clk_logic late window ref_lost drift_low drift_high vdd vss halm_top

Csampler  clk_out  0  20f

.ic v(xhalm.vctrl) = {vstart}

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.option method=trap
.tran 1p {tstop} 0 1p uic

.save v(xhalm.tap0) v(xhalm.tap8) v(xhalm.ref_pd) v(xhalm.fb_pd) v(xhalm.vctrl)
+     v(clk_out) v(late) v(window) v(ref_lost) v(clk_logic) v(xhalm.line_in)
+     v(xhalm.up) v(xhalm.dn)

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* Comparison k pairs tap 8 of edge k with tap 0 of edge k+1, since the
* canceller drops the first tap-0 edge.
.meas tran tap0_first  when v(xhalm.tap0)={vdd/2}   rise=1
.meas tran ref_pd_first when v(xhalm.ref_pd)={vdd/2} rise=1
.meas tran line_open_ns param = {tap0_first*1e9}
.meas tran edges_dropped param = {floor((ref_pd_first - tap0_first)/tref + 0.5)}

* error at every tenth comparison
.meas tran e1   trig v(xhalm.tap0) val={vdd/2} rise=2  targ v(xhalm.tap8) val={vdd/2} rise=1
.meas tran e11  trig v(xhalm.tap0) val={vdd/2} rise=12 targ v(xhalm.tap8) val={vdd/2} rise=11
.meas tran e21  trig v(xhalm.tap0) val={vdd/2} rise=22 targ v(xhalm.tap8) val={vdd/2} rise=21
.meas tran e31  trig v(xhalm.tap0) val={vdd/2} rise=32 targ v(xhalm.tap8) val={vdd/2} rise=31
.meas tran e41  trig v(xhalm.tap0) val={vdd/2} rise=42 targ v(xhalm.tap8) val={vdd/2} rise=41
.meas tran e51  trig v(xhalm.tap0) val={vdd/2} rise=52 targ v(xhalm.tap8) val={vdd/2} rise=51
.meas tran err_first_ps param = {e1*1e12}
.meas tran err_c11_ps   param = {e11*1e12}
.meas tran err_c21_ps   param = {e21*1e12}
.meas tran err_c31_ps   param = {e31*1e12}
.meas tran err_c41_ps   param = {e41*1e12}
.meas tran err_c51_ps   param = {e51*1e12}
.meas tran loop_gain    param = {1 - exp(ln(e11/e1)/10)}

* final tap8(k) - tap0(k+1), whichever of the two edges came last
.meas tran t0_last when v(xhalm.tap0)={vdd/2} rise=last
.meas tran t8_last when v(xhalm.tap8)={vdd/2} rise=last
.meas tran err_final_ps param = {1e12*(t8_last - t0_last
+                                 - tref*floor((t8_last - t0_last)/tref + 0.5))}

* control voltage
.meas tran vctrl_end      find v(xhalm.vctrl) at={tstop - 1p}
.meas tran vctrl_ripple   pp   v(xhalm.vctrl) from={tstop - 20*tref} to={tstop}
.meas tran vctrl_ripple_mv param = {vctrl_ripple*1e3}

* output over the last 20 reference cycles
.meas tran tq_start when v(clk_out)={vdd/2} rise=1  td={tstop - 21*tref}
.meas tran tq_stop  when v(clk_out)={vdd/2} rise=81 td={tstop - 21*tref}
.meas tran fout_ghz param = {80/(tq_stop - tq_start)*1e-9}
.meas tran clk_mean avg v(clk_out) from={tstop - 20*tref} to={tstop}
.meas tran duty_pct param = {100*clk_mean/vdd}

* detector and activity flags at the end
.meas tran late_end     find v(late)     at={tstop - 1p}
.meas tran window_end   find v(window)   at={tstop - 1p}
.meas tran ref_lost_end find v(ref_lost) at={tstop - 1p}
.end

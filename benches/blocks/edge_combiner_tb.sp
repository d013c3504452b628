Edge combiner testbench: pulse widths, latch delays and clear
* ----------------------------------------------------------------------------
* edge_combiner_tb.sp  Eight driven taps into the combiner and driver
* ----------------------------------------------------------------------------
.include header.spice
.include spice/pulse_generator.sp
.include spice/set_reset_latch.sp
.include spice/edge_combiner.sp
.include spice/output_driver.sp

.option method=trap

* The latch has two operating points, and at ff the solver diverges without
* a start value.
.nodeset v(q)=0 v(qb)={vdd}

* ----------------------------------------------------------------------------
* timing
* ----------------------------------------------------------------------------
* arm falls in the fifth reference period while q is high and rises again
* two periods later, between tap 8 and tap 1.
.param T      = 833p
.param edge   = 25p
.param t0     = 300p
.param tclear = {t0+4*T+3*T/16}
.param trearm = {t0+6*T+T/16}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ----------------------------------------------------------------------------
* bench drivers
* ----------------------------------------------------------------------------
* Every source drives its net through an inverter, so sources carry the
* complement of the wanted level.
.subckt bench_driver in out vdd vss
Np  out in vdd vdd pmos_lvt l=20n nfin=4 ; tap buffer strength
Nn  out in vss vss nmos_lvt l=20n nfin=4 ; tap buffer strength
.ends bench_driver

V1 tap1_src 0 pulse({vdd} 0 {t0+1*T/8} {edge} {edge} {T/2-edge} {T})
V2 tap2_src 0 pulse({vdd} 0 {t0+2*T/8} {edge} {edge} {T/2-edge} {T})
V3 tap3_src 0 pulse({vdd} 0 {t0+3*T/8} {edge} {edge} {T/2-edge} {T})
V4 tap4_src 0 pulse({vdd} 0 {t0+4*T/8} {edge} {edge} {T/2-edge} {T})
V5 tap5_src 0 pulse({vdd} 0 {t0+5*T/8} {edge} {edge} {T/2-edge} {T})
V6 tap6_src 0 pulse({vdd} 0 {t0+6*T/8} {edge} {edge} {T/2-edge} {T})
V7 tap7_src 0 pulse({vdd} 0 {t0+7*T/8} {edge} {edge} {T/2-edge} {T})
V8 tap8_src 0 pulse({vdd} 0 {t0+8*T/8} {edge} {edge} {T/2-edge} {T})
xdrive1 tap1_src tap1 vdd vss bench_driver
xdrive2 tap2_src tap2 vdd vss bench_driver
xdrive3 tap3_src tap3 vdd vss bench_driver
xdrive4 tap4_src tap4 vdd vss bench_driver
xdrive5 tap5_src tap5 vdd vss bench_driver
xdrive6 tap6_src tap6 vdd vss bench_driver
xdrive7 tap7_src tap7 vdd vss bench_driver
xdrive8 tap8_src tap8 vdd vss bench_driver

* arm low at power-up and from tclear to trearm
Varm arm_src 0 pwl(0 {vdd} 200p {vdd} {200p+edge} 0 {tclear} 0 {tclear+edge} {vdd}
+                  {trearm} {vdd} {trearm+edge} 0)
xdrivearm arm_src arm vdd vss bench_driver

* output driver enabled, as the next stage of q
Venable enable_src 0 0
Vlost   lost_src   0 {vdd}
xdriveen   enable_src enable   vdd vss bench_driver
xdrivelost lost_src   ref_lost vdd vss bench_driver

* ----------------------------------------------------------------------------
* blocks and loads
* ----------------------------------------------------------------------------
xcombiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 arm q qb vdd vss edge_combiner
xdriver   q enable ref_lost clk_out vdd vss output_driver

Ctap1     tap1     0 {1.0f*cap_scale*wire_scale}
Ctap2     tap2     0 {1.0f*cap_scale*wire_scale}
Ctap3     tap3     0 {1.0f*cap_scale*wire_scale}
Ctap4     tap4     0 {1.0f*cap_scale*wire_scale}
Ctap5     tap5     0 {1.0f*cap_scale*wire_scale}
Ctap6     tap6     0 {1.0f*cap_scale*wire_scale}
Ctap7     tap7     0 {1.0f*cap_scale*wire_scale}
Ctap8     tap8     0 {1.0f*cap_scale*wire_scale}
Carm      arm      0 {1.0f*cap_scale*wire_scale}
Cq        q        0 {1.0f*cap_scale*wire_scale}
Cqb       qb       0 {0.15f*cap_scale*wire_scale}
Cenable   enable   0 {1.0f*cap_scale*wire_scale}
Cref_lost ref_lost 0 {1.0f*cap_scale*wire_scale}
Cclk_out  clk_out  0 {2.0f*cap_scale*wire_scale}
Csampler  clk_out  0 20f

* ----------------------------------------------------------------------------
* runs at 1.2 GHz and 0.8 GHz
* ----------------------------------------------------------------------------
.control
foreach period 833p 1250p
  alterparam T = $period
  reset
  let tper   = $period
  let t0     = 300p
  let tclear = t0+4*tper+3*tper/16
  let trearm = t0+6*tper+tper/16
  let tstop  = t0+7.5*tper
  tran 1p $&tstop 0 1p

  let half = mean(v(vdd))/2
  if tper > 1e-9
    set tag = t1250
  else
    set tag = t833
  end
  echo "figures at T = $period"

  * pulse widths and tap to q delays in the fourth period
  let start = t0+3*tper+tper/16
  let k = 1
  while k <= 4
    let odd  = 2*k-1
    let even = 2*k
    meas tran tap_set when v(tap$&odd)=$&half rise=1 from=$&start
    meas tran q_rise  when v(q)=$&half rise=1 from=tap_set
    meas tran set_on  when v(xcombiner.set$&k)=$&half rise=1 from=$&start
    meas tran set_off when v(xcombiner.set$&k)=$&half fall=1 from=set_on
    meas tran tap_reset when v(tap$&even)=$&half rise=1 from=q_rise
    meas tran q_fall    when v(q)=$&half fall=1 from=tap_reset
    meas tran reset_on  when v(xcombiner.reset$&k)=$&half rise=1 from=$&start
    meas tran reset_off when v(xcombiner.reset$&k)=$&half fall=1 from=reset_on
    let set_delay_ps   = 1e12*(q_rise-tap_set)
    let reset_delay_ps = 1e12*(q_fall-tap_reset)
    let set_width_ps   = 1e12*(set_off-set_on)
    let reset_width_ps = 1e12*(reset_off-reset_on)
    let high_pct       = 100*(q_fall-q_rise)/(tper/4)
    echo "tap{$&odd}_to_q_rise_ps_$tag = $&set_delay_ps"
    echo "tap{$&even}_to_q_fall_ps_$tag = $&reset_delay_ps"
    echo "set{$&k}_width_ps_$tag = $&set_width_ps"
    echo "reset{$&k}_width_ps_$tag = $&reset_width_ps"
    echo "q_high_pct_after_tap{$&odd}_$tag = $&high_pct"
    let k = k+1
  end

  * clear while q is high, then re-arm
  * Peaks are taken from one tap interval after the clear, past the output
  * pulse that the clear itself cuts short.
  meas tran arm_fall when v(arm)=$&half fall=1 from=$&tclear
  meas tran q_cleared when v(q)=$&half fall=1 from=arm_fall
  let hold_start = tclear+tper/8
  meas tran q_peak_cleared max v(q) from=$&hold_start to=$&trearm
  meas tran clk_peak_cleared max v(clk_out) from=$&hold_start to=$&trearm
  meas tran arm_rise when v(arm)=$&half rise=1 from=$&trearm
  meas tran q_back when v(q)=$&half rise=1 from=arm_rise
  let clear_to_q_low_ps = 1e12*(q_cleared-arm_fall)
  let q_peak_cleared_mv = 1e3*q_peak_cleared
  let clk_out_peak_cleared_mv = 1e3*clk_peak_cleared
  let rearm_to_q_rise_ps = 1e12*(q_back-arm_rise)
  echo "clear_to_q_low_ps_$tag = $&clear_to_q_low_ps"
  echo "q_peak_while_cleared_mv_$tag = $&q_peak_cleared_mv"
  echo "clk_out_peak_while_cleared_mv_$tag = $&clk_out_peak_cleared_mv"
  echo "rearm_to_q_rise_ps_$tag = $&rearm_to_q_rise_ps"
end
rusage totalcputime
.endc

.end

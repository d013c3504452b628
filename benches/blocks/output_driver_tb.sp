Output driver testbench: eight taps, edge combiner and output driver into 20 fF
* ----------------------------------------------------------------------------
* output_driver_tb.sp  Enable sweep, reference loss and return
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
* The enable pulses repeat every 6 1/12 output periods, so each of the twelve
* rising and falling enable edges lands 1/12 of a period later against q.
* ref_lost rises near the middle of a clk_out high phase (delay is the tap to
* clk_out delay at tt) and stays high for two reference periods.
.param T     = 833p
.param tout  = {T/4}
.param edge  = 25p
.param t0    = 300p
.param ten   = {t0+2*T}
.param per   = {6*tout+tout/12}
.param delay = 60p
.param tlost = {t0+24*T+T/8+delay+T/16}
.param tback = {tlost+2*T}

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

* arm clears the latch at power-up
Varm  arm_src 0 pwl(0 {vdd} 200p {vdd} {200p+edge} 0)
xdrivearm arm_src arm vdd vss bench_driver

* twelve enable pulses, then enable stays high
Vstep  enable_src enable_mid pwl(0 {vdd} {ten+12*per} {vdd} {ten+12*per+edge} 0)
Vsweep enable_mid 0          pulse(0 {-vdd} {ten} {edge} {edge} {4*tout-edge} {per} 12)
xdriveen enable_src enable vdd vss bench_driver

* loss at tlost, return at tback
Vlost ref_lost_src 0 pwl(0 0 250p 0 {250p+edge} {vdd} {tlost} {vdd} {tlost+edge} 0
+                        {tback} 0 {tback+edge} {vdd})
xdrivelost ref_lost_src ref_lost vdd vss bench_driver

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
* The DC solver fails from zero volts below about -20 C at ss. A failed
* operating point is then taken from a 10 ns transient with every source
* ramped from 0 V over 3 ns. Where Newton, gmin or source stepping
* converge, this changes nothing.
optran 1 1 1 10p 10n 3n

foreach period 833p 1250p
  alterparam T = $period
  reset
  let tper  = $period
  let tout  = tper/4
  let t0    = 300p
  let ten   = t0+2*tper
  let per   = 6*tout+tout/12
  let tlost = t0+24*tper+tper/8+60p+tper/16
  let tback = tlost+2*tper
  let tstop = tback+3*tper
  tran 2p $&tstop 0 2p

  let half = mean(v(vdd))/2
  if tper > 1e-9
    set tag = t1250
  else
    set tag = t833
  end

  * steady output, enable high
  let steady = t0+21.5*tper
  meas tran rise_first when v(clk_out)=$&half rise=1 from=$&steady
  meas tran fall_first when v(clk_out)=$&half fall=1 from=rise_first
  meas tran rise_last  when v(clk_out)=$&half rise=9 from=$&steady
  meas tran fall_last  when v(clk_out)=$&half fall=9 from=rise_first
  let period_ps = 1e12*(rise_last-rise_first)/8
  let duty_pct  = 100*(fall_last-rise_last+fall_first-rise_first)/2/(period_ps*1e-12)
  let edge_low  = 0.2*mean(v(vdd))
  let edge_high = 0.8*mean(v(vdd))
  meas tran rise_time trig v(clk_out) val=$&edge_low rise=1 from=fall_first targ v(clk_out) val=$&edge_high rise=1 from=fall_first
  meas tran fall_time trig v(clk_out) val=$&edge_high fall=1 from=rise_last targ v(clk_out) val=$&edge_low fall=1 from=rise_last
  meas tran tap1_edge when v(tap1)=$&half rise=1 from=$&steady
  meas tran out_edge  when v(clk_out)=$&half rise=1 from=tap1_edge
  let tap_to_out_ps = 1e12*(out_edge-tap1_edge)

  * narrowest pulse in three windows: enable sweep, steady, return
  let window_start = vector(3)
  let window_start[0] = ten
  let window_start[1] = steady
  let window_start[2] = tlost
  let window_stop = vector(3)
  let window_stop[0] = steady
  let window_stop[1] = tlost-tout
  let window_stop[2] = tstop-tout
  let narrowest = vector(3)
  let pulses = vector(3)
  let n = length(time)
  let high = v(clk_out) gt half
  let rising = (high[1,n-1] - high[0,n-2]) gt 0.5
  let stamp = time[1,n-1]
  let j = 0
  while j < 3
    let a = window_start[j]
    let b = window_stop[j]
    let count = mean(rising*(stamp gt a)*(stamp lt b))*length(rising)
    let pulses[j] = count
    let narrowest[j] = 1
    let k = 1
    while k <= count
      meas tran pulse_rise when v(clk_out)=$&half rise=$&k from=$&a
      meas tran pulse_fall when v(clk_out)=$&half fall=1 from=pulse_rise
      if pulse_fall-pulse_rise < narrowest[j]
        let narrowest[j] = pulse_fall-pulse_rise
      end
      let k = k+1
    end
    let j = j+1
  end

  * pulses that never reach half the supply
  let low = v(clk_out) gt 0.1*mean(v(vdd))
  let starts = (low[1,n-1] - low[0,n-2]) gt 0.5
  let runts = mean(starts)*length(starts) - mean(rising)*length(rising)

  * loss in a high phase
  meas tran lost_edge when v(ref_lost)=$&half rise=1 from=$&tlost
  let cut_search = tlost-tout
  meas tran cut_rise  when v(clk_out)=$&half rise=1 from=$&cut_search
  meas tran cut_fall  when v(clk_out)=$&half fall=1 from=cut_rise
  let loss_to_low_ps  = 1e12*(cut_fall-lost_edge)
  let loss_phase_pct  = 100*(lost_edge-cut_rise)/(period_ps*1e-12)
  meas tran back_edge when v(ref_lost)=$&half fall=1 from=$&tback
  meas tran back_out  when v(clk_out)=$&half rise=1 from=back_edge
  let back_to_out_periods = (back_out-back_edge)/(period_ps*1e-12)

  let rise_ps = 1e12*rise_time
  let fall_ps = 1e12*fall_time
  let sweep_pulses = pulses[0]
  let sweep_narrowest_pct = 100*narrowest[0]/(period_ps*1e-12)
  let steady_narrowest_pct = 100*narrowest[1]/(period_ps*1e-12)
  let return_pulses = pulses[2]
  let return_narrowest_pct = 100*narrowest[2]/(period_ps*1e-12)
  echo "figures at T = $period"
  echo "period_ps_$tag = $&period_ps"
  echo "duty_pct_$tag = $&duty_pct"
  echo "rise_20_80_ps_$tag = $&rise_ps"
  echo "fall_80_20_ps_$tag = $&fall_ps"
  echo "tap1_to_clk_out_ps_$tag = $&tap_to_out_ps"
  echo "sweep_pulses_$tag = $&sweep_pulses"
  echo "sweep_narrowest_pct_$tag = $&sweep_narrowest_pct"
  echo "steady_narrowest_pct_$tag = $&steady_narrowest_pct"
  echo "return_pulses_$tag = $&return_pulses"
  echo "return_narrowest_pct_$tag = $&return_narrowest_pct"
  echo "runts_$tag = $&runts"
  echo "loss_phase_pct_$tag = $&loss_phase_pct"
  echo "loss_to_low_ps_$tag = $&loss_to_low_ps"
  echo "return_to_first_pulse_periods_$tag = $&back_to_out_periods"
end
rusage totalcputime
.endc

.end

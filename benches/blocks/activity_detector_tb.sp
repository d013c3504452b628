activity_detector testbench: time-out, release and running margin
.include header.spice
.include spice/activity_detector.sp

.param tfast   = {1/1.2g}
.param tslow   = {1/0.8g}
.param tedge   = 30p
.param tstart  = 2n
.param cycles  = 10
.param tback   = 30n

* The supply ramps from zero because the operating point of three detectors
* does not converge. A ramp much faster than 1 ns can open the falling-edge
* window for a moment and dip ref_lost.
Vsupply vdd 0 pwl(0 0 1n {vdd})

* ----------------------------------------------------------------------------
* reference stops high at 1.2 GHz, then returns
* ----------------------------------------------------------------------------
* pulses go low from a high rest, so the last edge is a rising one
Vhigh_a src_high mid_high pulse({vdd} 0 {tstart} {tedge} {tedge} {tfast/2-tedge} {tfast} {cycles})
Vhigh_b mid_high 0        pulse(0 {-vdd} {tback} {tedge} {tedge} {tfast/2-tedge} {tfast})
Rhigh   src_high ref_high 50
Cw_high ref_high 0 {2.0f*cap_scale*wire_scale}
xhigh   ref_high lost_high vdd 0 activity_detector
Cl_high lost_high 0 {5f+1.0f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* reference stops low at 1.2 GHz, then returns
* ----------------------------------------------------------------------------
Vlow_a  src_low mid_low   pulse(0 {vdd} {tstart} {tedge} {tedge} {tfast/2-tedge} {tfast} {cycles})
Vlow_b  mid_low 0         pulse(0 {vdd} {tback} {tedge} {tedge} {tfast/2-tedge} {tfast})
Rlow    src_low ref_low 50
Cw_low  ref_low 0 {2.0f*cap_scale*wire_scale}
xlow    ref_low lost_low vdd 0 activity_detector
Cl_low  lost_low 0 {5f+1.0f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* reference runs at 0.8 GHz throughout
* ----------------------------------------------------------------------------
Vrun    src_run 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tslow/2-tedge} {tslow})
Rrun    src_run ref_run 50
Cw_run  ref_run 0 {2.0f*cap_scale*wire_scale}
xrun    ref_run lost_run vdd 0 activity_detector
Cl_run  lost_run 0 {5f+1.0f*cap_scale*wire_scale}

.option method=trap
.tran 1p 45n 0 2p

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* release is timed from the first edge, the time-out from the last one
.meas tran power_up_lost when v(lost_high)={vdd/2} rise=1
.meas tran power_up_ps   param='power_up_lost*1e12'
.meas tran before_high min v(lost_high) from=1n to={tstart}
.meas tran before_low  min v(lost_low)  from=1n to={tstart}
.meas tran before_high_mv param='before_high*1e3'
.meas tran before_low_mv  param='before_low*1e3'

.meas tran high_first    when v(ref_high)={vdd/2} fall=1
.meas tran high_release  when v(lost_high)={vdd/2} fall=1 td={tstart}
.meas tran release_high_ps param='(high_release-high_first)*1e12'
.meas tran high_last     when v(ref_high)={vdd/2} rise={cycles}
.meas tran high_lost     when v(lost_high)={vdd/2} rise=1 td={tstart+cycles*tfast}
.meas tran timeout_high_ns param='(high_lost-high_last)*1e9'
.meas tran high_back     when v(ref_high)={vdd/2} fall={cycles+1}
.meas tran high_again    when v(lost_high)={vdd/2} fall=1 td={tback}
.meas tran return_high_ps param='(high_again-high_back)*1e12'

.meas tran low_first     when v(ref_low)={vdd/2} rise=1
.meas tran low_release   when v(lost_low)={vdd/2} fall=1 td={tstart}
.meas tran release_low_ps param='(low_release-low_first)*1e12'
.meas tran low_last      when v(ref_low)={vdd/2} fall={cycles}
.meas tran low_lost      when v(lost_low)={vdd/2} rise=1 td={tstart+cycles*tfast}
.meas tran timeout_low_ns param='(low_lost-low_last)*1e9'
.meas tran low_back      when v(ref_low)={vdd/2} rise={cycles+1}
.meas tran low_again     when v(lost_low)={vdd/2} fall=1 td={tback}
.meas tran return_low_ps param='(low_again-low_back)*1e12'

.meas tran run_lost_max max v(lost_run) from={tstart+2n} to=45n
.meas tran run_ramp_max max v(xrun.ramp) from={tstart+2n} to=45n
.meas tran run_lost_max_mv param='run_lost_max*1e3'
.meas tran run_ramp_max_mv param='run_ramp_max*1e3'
.end

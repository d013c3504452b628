reference_receiver testbench: delay, edges, duty and input capacitance
.include header.spice
.include spice/reference_receiver.sp

.param tfast = {1/1.2g}
.param tslow = {1/0.8g}
.param tedge = 30p

Vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* 1.2 GHz path
* ----------------------------------------------------------------------------
* the pin current is sensed after the pad wire load, so it is the receiver's own
Vfast      src_fast 0        pulse(0 {vdd} 100p {tedge} {tedge} {tfast/2-tedge} {tfast})
Rfast      src_fast pad_fast 50
Cpad_fast  pad_fast 0        {2.0f*cap_scale*wire_scale}
Vsense     pad_fast pin_fast 0
xfast      pin_fast ref_fast vdd 0 reference_receiver

* ref wire, then canceller, detector and divider gates
Cwire_fast ref_fast 0        {2.0f*cap_scale*wire_scale}
Cgate_fast ref_fast 0        4f

* ----------------------------------------------------------------------------
* 0.8 GHz path
* ----------------------------------------------------------------------------
Vslow      src_slow 0        pulse(0 {vdd} 100p {tedge} {tedge} {tslow/2-tedge} {tslow})
Rslow      src_slow pad_slow 50
Cpad_slow  pad_slow 0        {2.0f*cap_scale*wire_scale}
xslow      pad_slow ref_slow vdd 0 reference_receiver
Cwire_slow ref_slow 0        {2.0f*cap_scale*wire_scale}
Cgate_slow ref_slow 0        4f

.option method=trap
.tran 0.5p 6n 0 1p

* ----------------------------------------------------------------------------
* figures at 1.2 GHz, fourth cycle
* ----------------------------------------------------------------------------
.meas tran pad_rise  when v(pad_fast)={vdd/2} rise=4
.meas tran pad_fall  when v(pad_fast)={vdd/2} fall=4
.meas tran pad_next  when v(pad_fast)={vdd/2} rise=5
.meas tran ref_rise  when v(ref_fast)={vdd/2} rise=4
.meas tran ref_fall  when v(ref_fast)={vdd/2} fall=4
.meas tran ref_next  when v(ref_fast)={vdd/2} rise=5
.meas tran delay_rise_ps param='(ref_rise-pad_rise)*1e12'
.meas tran delay_fall_ps param='(ref_fall-pad_fall)*1e12'
.meas tran duty_shift_1g2_pct param='100*((ref_fall-ref_rise)/(ref_next-ref_rise)-(pad_fall-pad_rise)/(pad_next-pad_rise))'

.meas tran rise_start when v(ref_fast)={0.1*vdd} rise=4
.meas tran rise_end   when v(ref_fast)={0.9*vdd} rise=4
.meas tran fall_start when v(ref_fast)={0.9*vdd} fall=4
.meas tran fall_end   when v(ref_fast)={0.1*vdd} fall=4
.meas tran edge_rise_ps param='(rise_end-rise_start)*1e12'
.meas tran edge_fall_ps param='(fall_end-fall_start)*1e12'

* charge into the pin over one rising pad edge, divided by the swing
.meas tran pin_charge integ i(Vsense) from={100p+3*tfast-20p} to={100p+3*tfast+300p}
.meas tran input_cap_ff param='pin_charge/vdd*1e15'

* ----------------------------------------------------------------------------
* figures at 0.8 GHz
* ----------------------------------------------------------------------------
.meas tran slow_pad_rise when v(pad_slow)={vdd/2} rise=3
.meas tran slow_pad_fall when v(pad_slow)={vdd/2} fall=3
.meas tran slow_pad_next when v(pad_slow)={vdd/2} rise=4
.meas tran slow_ref_rise when v(ref_slow)={vdd/2} rise=3
.meas tran slow_ref_fall when v(ref_slow)={vdd/2} fall=3
.meas tran slow_ref_next when v(ref_slow)={vdd/2} rise=4
.meas tran duty_shift_0g8_pct param='100*((slow_ref_fall-slow_ref_rise)/(slow_ref_next-slow_ref_rise)-(slow_pad_fall-slow_pad_rise)/(slow_pad_next-slow_pad_rise))'

.end

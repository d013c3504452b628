drift_monitor testbench: switching levels, hysteresis, supply and input current
.include spice/drift_monitor.sp

* ----------------------------------------------------------------------------
* supplies and levels
* ----------------------------------------------------------------------------
* The levels come from their own ladder, so the monitor's supply current is
* read alone. Each tap sees about 245 ohm, as the bias generator's does. The
* supplies ramp from 0 V because the operating point ended in NaN at -40 C.
Vsupply  vdd        0 dc {vdd} pwl(0 0 20n {vdd})
Vstepdd  vdd_step   0 dc {vdd} pwl(0 0 20n {vdd})
Vladder  vdd_ladder 0 dc {vdd} pwl(0 0 20n {vdd})
Rtop     vdd_ladder vqhigh {430*res_scale}
Rmiddle  vqhigh     vqlow  {140*res_scale}
Rbottom  vqlow      0      {430*res_scale}
Cw_vqlow  vqlow     0 {0.15f*cap_scale*wire_scale}
Cw_vqhigh vqhigh    0 {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* slow sweep on a loop capacitor
* ----------------------------------------------------------------------------
* The sweep reaches the loop capacitor through 200 kohm (100 ns), so a charge
* kicked back by the monitor shows as a step in v(vsweep, vctrl). The levels
* are read on vctrl itself, so the 1 mV lag of the ramp does not enter them.
* The control section writes the waveform.
Vsweep   vsweep     0 pwl(0 0 1u 0)
Rdrive   vsweep     vloop 200k
Cloop    vloop      0 {500f*cap_scale}
Vsense   vloop      vctrl 0
Cw_vctrl vctrl      0 {2f*cap_scale*wire_scale}

xmonitor vctrl vqlow vqhigh drift_low drift_high vdd 0 drift_monitor

* ----------------------------------------------------------------------------
* 10 mV steps about each level, second monitor
* ----------------------------------------------------------------------------
Vstep    vstep_src  0 pwl(0 0 1u 0)
Rstep    vstep_src  vstep_loop 1k
Cstep    vstep_loop 0 {500f*cap_scale}
Cw_vstep vstep_loop 0 {2f*cap_scale*wire_scale}

xstep    vstep_loop vqlow vqhigh step_low step_high vdd_step 0 drift_monitor

* ----------------------------------------------------------------------------
* output loads
* ----------------------------------------------------------------------------
* Each output drives 1 fF of wire and the D input of a synchroniser
* flip-flop (0.56 fF for DFFHQNx1 in the kit's library), here a two-fin rvt
* inverter.
.subckt logic_input a vdd vss
Nlp y a vdd vdd pmos_rvt l=20n nfin=2
Nln y a vss vss nmos_rvt l=20n nfin=2
Cw_y y vss {0.15f*cap_scale*wire_scale}
.ends logic_input

Cw_drift_low  drift_low  0 {1.0f*cap_scale*wire_scale}
Cw_drift_high drift_high 0 {1.0f*cap_scale*wire_scale}
Cw_step_low   step_low   0 {1.0f*cap_scale*wire_scale}
Cw_step_high  step_high  0 {1.0f*cap_scale*wire_scale}
xload_low     drift_low  vdd      0 logic_input
xload_high    drift_high vdd      0 logic_input
xload_step_l  step_low   vdd_step 0 logic_input
xload_step_h  step_high  vdd_step 0 logic_input

* The default charge tolerance (10 fC) exceeds the charge on every node here,
* so the step was never shortened ahead of an output edge and the kit's
* devices then failed to converge. Tighter tolerances follow the edges.
.option method=trap reltol=1e-4 chgtol=1e-20 trtol=0.3

* ----------------------------------------------------------------------------
* corner, then the four supply and temperature extremes on its process
* ----------------------------------------------------------------------------
* Both sweeps start from 0 V with the supplies. The slow sweep then runs down
* through vqhigh, down through vqlow, up through vqlow and up through vqhigh,
* and holds vctrl at vdd, vss and vmid. Levels are offsets from the level at
* the switching instant, and the hysteresis is the rising level less the
* falling one. The first entry of temps is a placeholder, since the corner
* keeps its own temperature.
.control
set num_threads=1
let supply_corner = @vsupply[dc]
set supplies = ( "$&supply_corner" 0.665 0.665 0.735 0.735 )
set temps    = ( 0 -40 105 -40 105 )
set labels   = ( "" _v665_tm40 _v665_tp105 _v735_tm40 _v735_tp105 )
set index = 1
repeat 5
  set label = "$labels[$index]"
  alterparam vdd = $supplies[$index]
  reset
  if $index > 1
    option temp = $temps[$index]
  end

  * levels at this supply
  let supply = @vsupply[dc]
  let ladder = @rtop[resistance] + @rmiddle[resistance] + @rbottom[resistance]
  let level_low = supply*@rbottom[resistance]/ladder
  let level_high = supply*(@rbottom[resistance] + @rmiddle[resistance])/ladder
  set supply = "$&supply"
  let half = supply/2
  set half = "$&half"
  let near_top = 0.9*supply
  set near_top = "$&near_top"
  let near_bottom = 0.1*supply
  set near_bottom = "$&near_bottom"

  * sweep schedule
  let window = 20m
  let rate = 10m/1u
  let slow = 2*window/rate
  let t0 = 0.2u
  let t1 = t0 + 0.5u
  let t2 = t1 + slow
  let t3 = t2 + 0.3u
  let t4 = t3 + 0.5u
  let t5 = t4 + slow
  let t6 = t5 + 0.5u
  let t7 = t6 + slow
  let t8 = t7 + 0.3u
  let t9 = t8 + 0.5u
  let t10 = t9 + slow
  let t11 = t10 + 0.1u
  let t12 = t11 + 1u
  let t13 = t12 + 0.1u
  let t14 = t13 + 1u
  let t15 = t14 + 0.1u
  let t16 = t15 + 1.5u
  let above_high = level_high + window
  let below_high = level_high - window
  let above_low = level_low + window
  let below_low = level_low - window
  let middle = supply/2
  alter @vsweep[pwl] = [ 0 0 $&t0 $&above_high $&t1 $&above_high $&t2 $&below_high $&t3 $&above_low $&t4 $&above_low $&t5 $&below_low $&t6 $&below_low $&t7 $&above_low $&t8 $&below_high $&t9 $&below_high $&t10 $&above_high $&t11 $&supply $&t12 $&supply $&t13 0 $&t14 0 $&t15 $&middle $&t16 $&middle ]
  foreach name t1 t2 t4 t5 t6 t7 t9 t10 t12 t14 t16
    let value = $name
    set $name = "$&value"
  end
  let read_vdd = t12 - 0.1u
  let read_vss = t14 - 0.1u
  let read_mid = t16 - 0.1u
  let quiet_vdd = t12 - 0.5u
  let quiet_vss = t14 - 0.5u
  let quiet_mid = t16 - 0.5u
  foreach name read_vdd read_vss read_mid quiet_vdd quiet_vss quiet_mid
    let value = $name
    set $name = "$&value"
  end

  * steps of 10 mV either side of each level, 1 ns edges every 100 ns
  let step_above_low = level_low + 10m
  let step_below_low = level_low - 10m
  let step_above_high = level_high + 10m
  let step_below_high = level_high - 10m
  alter @vstep[pwl] = [ 0 0 50n $&middle 100n $&middle 101n $&step_above_low 200n $&step_above_low 201n $&step_below_low 300n $&step_below_low 301n $&step_above_low 400n $&step_above_low 401n $&step_below_high 500n $&step_below_high 501n $&step_above_high 600n $&step_above_high 601n $&step_below_high 700n $&step_below_high 701n $&middle ]
  let value = level_low
  set level_low = "$&value"
  let value = level_high
  set level_high = "$&value"

  tran 1n $t16 0 5n

  * switching levels
  meas tran high_fall_t when v(drift_high)=$half fall=1 td=$t1
  meas tran low_fall_t  when v(drift_low)=$half  rise=1 td=$t4
  meas tran low_rise_t  when v(drift_low)=$half  fall=1 td=$t6
  meas tran high_rise_t when v(drift_high)=$half rise=1 td=$t9
  let from_low = v(vctrl) - v(vqlow)
  let from_high = v(vctrl) - v(vqhigh)
  meas tran high_fall_v find from_high at=$&high_fall_t
  meas tran low_fall_v  find from_low  at=$&low_fall_t
  meas tran low_rise_v  find from_low  at=$&low_rise_t
  meas tran high_rise_v find from_high at=$&high_rise_t
  let window_misses = (high_fall_t gt $t2) + (low_fall_t gt $t5) + (low_rise_t gt $t7) + (high_rise_t gt $t10)

  * output edges at the switching levels, 10 to 90%
  meas tran high_fall_edge trig v(drift_high) val=$near_top fall=1 td=$t1 targ v(drift_high) val=$near_bottom fall=1 td=$t1
  meas tran low_fall_edge  trig v(drift_low) val=$near_bottom rise=1 td=$t4 targ v(drift_low) val=$near_top rise=1 td=$t4
  meas tran low_rise_edge  trig v(drift_low) val=$near_top fall=1 td=$t6 targ v(drift_low) val=$near_bottom fall=1 td=$t6
  meas tran high_rise_edge trig v(drift_high) val=$near_bottom rise=1 td=$t9 targ v(drift_high) val=$near_top rise=1 td=$t9
  compose edges values $&high_fall_edge $&low_fall_edge $&low_rise_edge $&high_rise_edge
  let edge_max_ns = 1e9*vecmax(abs(edges))

  * kickback, the step of v(vsweep, vctrl) across each switching instant
  let lag = v(vsweep) - v(vctrl)
  set kicks = ( )
  foreach event high_fall_t low_fall_t low_rise_t high_rise_t
    let before = $event - 30n
    let after = $event + 30n
    let from = $event - 5n
    meas tran lag_before find lag at=$&before
    meas tran lag_high max lag from=$&from to=$&after
    meas tran lag_low min lag from=$&from to=$&after
    let kick_up = 1e6*(lag_high - lag_before)
    let kick_down = 1e6*(lag_before - lag_low)
    set kicks = ( $kicks $&kick_up $&kick_down )
  end
  compose kicks values $kicks
  let kick_uv = vecmax(kicks)

  * outputs with vctrl at the rails and at vmid
  meas tran low_at_vdd  find v(drift_low)  at=$read_vdd
  meas tran high_at_vdd find v(drift_high) at=$read_vdd
  meas tran low_at_vss  find v(drift_low)  at=$read_vss
  meas tran high_at_vss find v(drift_high) at=$read_vss
  meas tran low_at_mid  find v(drift_low)  at=$read_mid
  meas tran high_at_mid find v(drift_high) at=$read_mid
  let rail_errors = (low_at_vdd gt $near_bottom) + (high_at_vdd lt $near_top) + (low_at_vss lt $near_top) + (high_at_vss gt $near_bottom) + (low_at_mid gt $near_bottom) + (high_at_mid gt $near_bottom)

  * every toggle of each output once the supplies are up: 4 for drift_high, 5 for drift_low
  let high_state = v(drift_high) gt $half
  let low_state = v(drift_low) gt $half
  let points = length(high_state)
  let powered = time[0,points-2] gt 100n
  let toggles_high = mean(powered*abs(high_state[1,points-1] - high_state[0,points-2]))*(points-1)
  let toggles_low = mean(powered*abs(low_state[1,points-1] - low_state[0,points-2]))*(points-1)
  let toggle_errors = (abs(toggles_high - 4) gt 0.5) + (abs(toggles_low - 5) gt 0.5)

  * delay after a 10 mV step past each level
  meas tran step_low_rise_delay  trig v(vstep_loop) val=$level_low fall=1 td=200n targ v(step_low) val=$half rise=1 td=200n
  meas tran step_low_fall_delay  trig v(vstep_loop) val=$level_low rise=1 td=300n targ v(step_low) val=$half fall=1 td=300n
  meas tran step_high_rise_delay trig v(vstep_loop) val=$level_high rise=1 td=500n targ v(step_high) val=$half rise=1 td=500n
  meas tran step_high_fall_delay trig v(vstep_loop) val=$level_high fall=1 td=600n targ v(step_high) val=$half fall=1 td=600n
  compose delays values $&step_low_rise_delay $&step_low_fall_delay $&step_high_rise_delay $&step_high_fall_delay
  let delay_max_ns = 1e9*vecmax(delays)

  * supply and input current, leak_mid_pa positive into vctrl
  meas tran supply_vdd avg i(vsupply) from=$quiet_vdd to=$read_vdd
  meas tran supply_vss avg i(vsupply) from=$quiet_vss to=$read_vss
  meas tran supply_mid avg i(vsupply) from=$quiet_mid to=$read_mid
  meas tran supply_run avg i(vsupply) from=0 to=$t16
  meas tran input_mid avg i(vsense) from=$quiet_mid to=$read_mid

  * figures
  let low_fall_mv = 1e3*low_fall_v
  let low_rise_mv = 1e3*low_rise_v
  let low_offset_mv = (low_fall_mv + low_rise_mv)/2
  let low_hysteresis_mv = low_rise_mv - low_fall_mv
  let high_fall_mv = 1e3*high_fall_v
  let high_rise_mv = 1e3*high_rise_v
  let high_offset_mv = (high_fall_mv + high_rise_mv)/2
  let high_hysteresis_mv = high_rise_mv - high_fall_mv
  let vqlow_v = $level_low
  let vqhigh_v = $level_high
  let idd_mid_ua = -1e6*supply_mid
  let idd_vdd_ua = -1e6*supply_vdd
  let idd_vss_ua = -1e6*supply_vss
  let idd_run_ua = -1e6*supply_run
  compose currents values $&idd_mid_ua $&idd_vdd_ua $&idd_vss_ua
  let idd_max_ua = vecmax(currents)
  let leak_mid_pa = 1e12*input_mid
  let output_errors = window_misses + rail_errors + toggle_errors
  echo "supply_v$label = $supply"
  foreach name vqlow_v vqhigh_v toggles_low toggles_high low_fall_mv low_rise_mv low_offset_mv low_hysteresis_mv high_fall_mv high_rise_mv high_offset_mv high_hysteresis_mv edge_max_ns delay_max_ns kick_uv idd_mid_ua idd_vdd_ua idd_vss_ua idd_run_ua idd_max_ua leak_mid_pa window_misses rail_errors toggle_errors output_errors
    let value = $name
    echo "$name$label = $&value"
  end
  rusage time

  let next = $index + 1
  set index = "$&next"
end
rusage totalcputime
.endc
.end

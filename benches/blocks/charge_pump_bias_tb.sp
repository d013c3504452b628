charge_pump bias bench: net charge a cycle from power-up on the bias generator
.include header.spice
.include spice/charge_pump.sp
.include spice/bias_generator.sp

* ----------------------------------------------------------------------------
* supplies and pump bias
* ----------------------------------------------------------------------------
.param period=833.33p edge=25p
.param up_width=75p dn_width=45p
.param vstart=0.2665

Vdd     vdd   0   pwl(0 0 1n {vdd})
Vss     vss   0   0

* Supply ramps from 0 V, as in the loop, and the bias generator runs at
* its fastest coarse step. Its own levels feed the presets.
xbias   vctrl vdd vdd vdd vss vss vss vss vss vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd vss bias_generator

Cw_vbn  vbn   vss {2.0f*cap_scale*wire_scale}
Cw_vbp  vbp   vss {2.0f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* detector output stage
* ----------------------------------------------------------------------------
* Both pulses end together at the detector reset, 12.2 ns into the run and
* once a period after. As in the detector, the source stands for the gated
* node, an inverter makes up and dn, and an open transfer gate the
* complements. Widths are measured at 50% of the swing on up and dn.
.param reset_time=12.2n
Vup_s   up_s  vss pulse({vdd} 0 {reset_time-up_width-edge/2} {edge} {edge} {up_width-edge} {period})
Vdn_s   dn_s  vss pulse({vdd} 0 {reset_time-dn_width-edge/2} {edge} {edge} {dn_width-edge} {period})

Nupi_p  up    up_s  vdd   vdd pmos_lvt l=20n nfin=2 ; detector output inverter
Nupi_n  up    up_s  vss   vss nmos_lvt l=20n nfin=2 ; detector output inverter
Nupt_n  upb   vdd   up_s  vss nmos_lvt l=20n nfin=1 ; detector transfer gate
Nupt_p  upb   vss   up_s  vdd pmos_lvt l=20n nfin=1 ; detector transfer gate
Ndni_p  dn    dn_s  vdd   vdd pmos_lvt l=20n nfin=2 ; detector output inverter
Ndni_n  dn    dn_s  vss   vss nmos_lvt l=20n nfin=2 ; detector output inverter
Ndnt_n  dnb   vdd   dn_s  vss nmos_lvt l=20n nfin=1 ; detector transfer gate
Ndnt_p  dnb   vss   dn_s  vdd pmos_lvt l=20n nfin=1 ; detector transfer gate

* ----------------------------------------------------------------------------
* pump on the loop capacitor
* ----------------------------------------------------------------------------
xpump   up upb dn dnb vctrl vcp_n vcp_p vdd vss vss vss
+       vmid vlow vhigh vdd vss charge_pump
Vsense  vctrl vcap 0
Cloop   vcap  vss {500f*cap_scale}

Cw_vctrl vcap  vss {2.0f*cap_scale*wire_scale}
Cw_up    up    vss {0.15f*cap_scale*wire_scale}
Cw_upb   upb   vss {0.15f*cap_scale*wire_scale}
Cw_dn    dn    vss {0.15f*cap_scale*wire_scale}
Cw_dnb   dnb   vss {0.15f*cap_scale*wire_scale}
Cw_vcp_n vcp_n vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p vss {0.15f*cap_scale*wire_scale}

.ic v(vcap)={vstart}
.option method=trap

* ----------------------------------------------------------------------------
* +30 ps and -30 ps errors, 20 cycles each
* ----------------------------------------------------------------------------
.control
compose up_list values 75 45
compose dn_list values 45 75
let cycles = 20
let runs = length(up_list)
let i = 0
while i < runs
  let wu = up_list[i]*1e-12
  let wd = dn_list[i]*1e-12
  alterparam up_width = $&wu
  alterparam dn_width = $&wd
  reset
  tran 1p 28.9n uic
  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let err = up_list[i] - dn_list[i]
  echo "difference_ps = $&err"
  meas tran width_up trig v(up) val=$&half td=15n rise=1 targ v(up) val=$&half td=15n fall=1
  meas tran width_dn trig v(dn) val=$&half td=15n rise=1 targ v(dn) val=$&half td=15n fall=1

  * cycle k runs from 0.5 ns before its reset edge to 0.5 ns before the next
  let charge_fc = vector(cycles)
  let k = 0
  while k < cycles
    let t0 = 11.7e-9 + k*833.33e-12
    let t1 = t0 + 833.33e-12
    meas tran qcycle integ i(vsense) from=$&t0 to=$&t1
    let charge_fc[k] = qcycle*1e15
    let k = k + 1
  end
  let charge_mean_fc = mean(charge_fc)
  let charge_min_fc = minimum(charge_fc)
  let charge_max_fc = maximum(charge_fc)
  meas tran vctrl_start find v(vctrl) at=11.7n
  meas tran vctrl_end   find v(vctrl) at=28.3666n
  meas tran trim_v      find v(xpump.trim) at=28.3n
  meas tran replica_v   find v(xpump.replica) at=28.3n
  meas tran steer_min   min v(xpump.steer) from=27.5n to=28.3666n
  meas tran vcp_n_v     find v(vcp_n) at=28.3n
  meas tran steer_max   max v(xpump.steer) from=27.5n to=28.3666n
  echo "charge_cycles_fc = $&charge_fc"
  echo "charge_mean_fc = $&charge_mean_fc"
  echo "charge_min_fc = $&charge_min_fc"
  echo "charge_max_fc = $&charge_max_fc"
  let i = i + 1
end
rusage time
.endc
.end

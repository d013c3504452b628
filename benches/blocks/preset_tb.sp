Preset testbench: vctrl settling from either rail on the largest loop capacitor
.include header.spice
.include spice/charge_pump.sp
.include spice/bias_generator.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
.param vstart=0
.param use_mid=1 use_fast=0 use_slow=0
.param preset_time=1n release_time=10n edge=25p

Vdd     vdd   0   {vdd}
Vss     vss   0   0

* The bias generator makes the pump bias and the three levels, at its
* fastest coarse step, and sees vctrl move as in the top level.
xbias   vctrl vdd vdd vdd vss vss vss vss vss vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd vss bias_generator

* ----------------------------------------------------------------------------
* logic drive
* ----------------------------------------------------------------------------
Vmid_s  mid_s  vss pwl(0 0 {preset_time} 0 {preset_time+edge} {use_mid*vdd}
+       {release_time} {use_mid*vdd} {release_time+edge} 0)
Vfast_s fast_s vss pwl(0 0 {preset_time} 0 {preset_time+edge} {use_fast*vdd}
+       {release_time} {use_fast*vdd} {release_time+edge} 0)
Vslow_s slow_s vss pwl(0 0 {preset_time} 0 {preset_time+edge} {use_slow*vdd}
+       {release_time} {use_slow*vdd} {release_time+edge} 0)
Rmid    mid_s  preset_mid  50
Rfast   fast_s preset_fast 50
Rslow   slow_s preset_slow 50

* ----------------------------------------------------------------------------
* pump, idle, on 1.2 pF
* ----------------------------------------------------------------------------
xpump   vss vdd vss vdd vctrl vcp_n vcp_p vss preset_mid preset_fast preset_slow
+       vmid vlow vhigh vdd vss charge_pump
Cloop   vctrl vss {1.2p*cap_scale}

Cw_vctrl       vctrl       vss {2.0f*cap_scale*wire_scale}
Cw_vcp_n       vcp_n       vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p       vcp_p       vss {0.15f*cap_scale*wire_scale}
Cw_vbn         vbn         vss {2.0f*cap_scale*wire_scale}
Cw_vbp         vbp         vss {2.0f*cap_scale*wire_scale}
Cw_vmid        vmid        vss {0.15f*cap_scale*wire_scale}
Cw_vlow        vlow        vss {0.15f*cap_scale*wire_scale}
Cw_vhigh       vhigh       vss {0.15f*cap_scale*wire_scale}
Cw_preset_mid  preset_mid  vss {1.0f*cap_scale*wire_scale}
Cw_preset_fast preset_fast vss {1.0f*cap_scale*wire_scale}
Cw_preset_slow preset_slow vss {1.0f*cap_scale*wire_scale}

.ic v(vctrl)={vstart}
.option method=trap

* ----------------------------------------------------------------------------
* each level from each rail, error 8 ns after the preset edge, then release
* ----------------------------------------------------------------------------
.control
let vsupply = @vdd[dc]
compose fraction values 0.50 0.64 0.36
compose pick_mid  values 1 0 0
compose pick_fast values 0 1 0
compose pick_slow values 0 0 1
let worst_mv = 0
let k = 0
while k < 3
  let use = pick_mid[k]
  alterparam use_mid = $&use
  let use = pick_fast[k]
  alterparam use_fast = $&use
  let use = pick_slow[k]
  alterparam use_slow = $&use
  let target = fraction[k]*vsupply
  let rail = 0
  while rail < 2
    let start = rail*vsupply
    alterparam vstart = $&start
    reset
    tran 2p 12n
    meas tran vctrl_8ns find v(vctrl) at=9.0125n
    meas tran vctrl_held find v(vctrl) at=9.9n
    meas tran vctrl_released find v(vctrl) at=12n
    let error_mv = (vctrl_8ns - target)*1e3
    let release_mv = (vctrl_released - vctrl_held)*1e3
    if abs(error_mv) gt worst_mv
      let worst_mv = abs(error_mv)
    end
    let level_fraction = fraction[k]
    echo "preset level $&level_fraction of vdd from $&start V error_mv = $&error_mv release_step_mv = $&release_mv"
    let rail = rail + 1
  end
  let k = k + 1
end
echo "preset_worst_error_mv = $&worst_mv"
rusage time
.endc
.end

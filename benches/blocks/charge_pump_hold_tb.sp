charge_pump hold bench: leakage into vctrl with the pump idle
.include header.spice
.include spice/charge_pump.sp

* ----------------------------------------------------------------------------
* supplies and pump bias
* ----------------------------------------------------------------------------
.param icp=75u
.param enable=1

Vdd     vdd   0   {vdd}
Vss     vss   0   0

* ideal Icp into diode-connected units stands in for the bias generator
Icp_n   vdd   vcp_n {icp}
Icp_p   vcp_p vss   {icp}
Nunit_n vcp_n vcp_n vss vss nmos_lvt l=40n nfin=8 ; bias generator unit
Nunit_p vcp_p vcp_p vdd vdd pmos_lvt l=40n nfin=8 ; bias generator unit

Vlow    vlow  vss {0.36*vdd}
Vmid    vmid  vss {0.50*vdd}
Vhigh   vhigh vss {0.64*vdd}

* ----------------------------------------------------------------------------
* idle pump on a forced vctrl
* ----------------------------------------------------------------------------
* up and dn low and every preset off. pump_en high is the closed loop between
* detector pulses, pump_en low the band search between presets.
Ven     pump_en vss {enable*vdd}
Vforce  vforce  vss {0.5*vdd}
Vmeas   vforce  vctrl 0

xpump   vss vdd vss vdd vctrl vcp_n vcp_p pump_en vss vss vss
+       vmid vlow vhigh vdd vss charge_pump

Cw_vcp_n vcp_n vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* leakage over 0.32 to 0.68 of vdd, positive when it charges vctrl
* ----------------------------------------------------------------------------
.control
let vsupply = @vdd[dc]
let v_from = 0.32*vsupply
let v_to = 0.68*vsupply
let v_step = 0.01*vsupply
let worst_na = 0
let state = 1
while state > -1
  alterparam enable = $&state
  reset
  dc vforce $&v_from $&v_to $&v_step
  let leak_na = -i(vmeas)*1e9
  let low_na = leak_na[4]
  let mid_na = leak_na[18]
  let high_na = leak_na[32]
  let span_na = maximum(abs(leak_na))
  if span_na gt worst_na
    let worst_na = span_na
  end
  echo "pump_en $&state leak_vlow_na = $&low_na"
  echo "pump_en $&state leak_vmid_na = $&mid_na"
  echo "pump_en $&state leak_vhigh_na = $&high_na"
  echo "pump_en $&state leak_worst_na = $&span_na"
  let state = state - 1
end
echo "hold_leak_worst_na = $&worst_na"
rusage time
.endc
.end

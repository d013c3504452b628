charge_pump DC bench: up and down currents against a forced vctrl
.include spice/charge_pump.sp

* ----------------------------------------------------------------------------
* supplies and pump bias
* ----------------------------------------------------------------------------
.param icp=75u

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
* two pumps, one held sourcing and one held sinking
* ----------------------------------------------------------------------------
Vforce   vforce vss {0.5*vdd}
Vmeas_up vforce vctrl_up 0
Vmeas_dn vforce vctrl_dn 0

xsource vdd vss vss vdd vctrl_up vcp_n vcp_p vdd vss vss vss
+       vmid vlow vhigh vdd vss charge_pump
xsink   vss vdd vdd vss vctrl_dn vcp_n vcp_p vdd vss vss vss
+       vmid vlow vhigh vdd vss charge_pump

Cw_vcp_n vcp_n vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* compliance from the lowest to the highest pump current
* ----------------------------------------------------------------------------
* Nominal is the mean of both currents at 0.50*vdd. A point is good when both
* currents lie within 5% of nominal and match within 2%. The range is the run
* of good points around 0.50*vdd, and the rows below check 0.32 to 0.68 of vdd.
.control
let vsupply = @vdd[dc]
let v_mid = 0.50*vsupply
let v_from = 0.32*vsupply
let v_to = 0.68*vsupply
let v_low = 0.36*vsupply
let v_high = 0.64*vsupply
set sweep_end = $&vsupply
let failures = 0
foreach current 15u 40u 75u 110u
  alterparam icp = $current
  reset
  dc vforce 0 $sweep_end 2.5m
  rusage time
  let vf = v(vforce)
  let iup = -i(vmeas_up)
  let idn = i(vmeas_dn)
  let mismatch = 200*(iup-idn)/(iup+idn)
  meas dc iup_mid find iup at=$&v_mid
  meas dc idn_mid find idn at=$&v_mid
  let inom = (iup_mid + idn_mid)/2
  let up_dev = 100*(iup/inom - 1)
  let dn_dev = 100*(idn/inom - 1)
  let good = (abs(up_dev) le 5) and (abs(dn_dev) le 5) and (abs(mismatch) le 2)

  * walk out from the middle point to the first bad point on each side
  let points = length(vf)
  let centre = floor(v_mid/2.5m + 0.5)
  let k = centre
  while (k gt 0) and (good[k] gt 0.5)
    let k = k - 1
  end
  let range_low_v = vf[k+1]
  let k = centre
  while (k lt points - 1) and (good[k] gt 0.5)
    let k = k + 1
  end
  let range_high_v = vf[k-1]

  * worst figures over the required span
  let first = floor(v_from/2.5m)
  let last = floor(v_to/2.5m) + 1
  let worst_up_pct = maximum(abs(up_dev[first,last]))
  let worst_dn_pct = maximum(abs(dn_dev[first,last]))
  let worst_mismatch_pct = maximum(abs(mismatch[first,last]))
  let match_pct = maximum(abs(mismatch[floor(v_low/2.5m),floor(v_high/2.5m)+1]))
  let inom_ua = inom*1e6
  if (range_low_v gt v_from) or (range_high_v lt v_to)
    let failures = failures + 1
  end
  echo "icp $current nominal_ua = $&inom_ua"
  echo "icp $current range_low_v = $&range_low_v"
  echo "icp $current range_high_v = $&range_high_v"
  echo "icp $current worst_up_pct = $&worst_up_pct"
  echo "icp $current worst_dn_pct = $&worst_dn_pct"
  echo "icp $current worst_mismatch_pct = $&worst_mismatch_pct"
  echo "match_pct = $&match_pct"
end
echo "span_v = $&v_from $&v_to"
echo "compliance_failures = $&failures"

* operating point at 0.50*vdd, 75 uA
alterparam icp = 75u
reset
op
print v(vcp_n) v(vcp_p) v(xsource.nbias) v(xsource.trim) v(xsource.replica) v(xsource.steer)
* CPU time from the operating system; ngspice's rusage is wall-clock time here.
* The paths are those of signoff's run folders, build/signoff/NAME/spec/BENCH/CORNER
* and, for a planted fault, build/signoff/NAME/faults/FAULT/run/spec/BENCH/CORNER;
* the one that does not apply prints a 'cannot open' note and nothing else.
shell sh ../../../../../../scripts/ngspice_cpu.sh
shell sh ../../../../../../../../../scripts/ngspice_cpu.sh
.endc
.end

charge_pump DC bench: up and down currents against a forced vctrl
.include header.spice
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

Vmid    vmid  vss 0.35
Vlow    vlow  vss 0.2
Vhigh   vhigh vss 0.5

* ----------------------------------------------------------------------------
* two pumps, one held sourcing and one held sinking
* ----------------------------------------------------------------------------
Vforce  vforce vss 0.35
Vmeas_up vforce vctrl_up 0
Vmeas_dn vforce vctrl_dn 0

xsource vdd vss vss vdd vctrl_up vcp_n vcp_p vdd vss vss vss
+       vmid vlow vhigh vdd vss charge_pump
xsink   vss vdd vdd vss vctrl_dn vcp_n vcp_p vdd vss vss vss
+       vmid vlow vhigh vdd vss charge_pump

Cw_vcp_n vcp_n vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p vss {0.15f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* sweeps
* ----------------------------------------------------------------------------
.control
op
let vsupply = v(vdd)
set sweep_end = $&vsupply
print v(vcp_n) v(vcp_p) v(xsource.trim) v(xsource.err_out) v(xsource.replica)
dc vforce 0 $sweep_end 5m
let iup = -i(vmeas_up)
let idn = i(vmeas_dn)
let mismatch = 200*(iup-idn)/(iup+idn)
meas dc iup_350m find iup at=0.35
meas dc idn_350m find idn at=0.35
let inom = (iup_350m + idn_350m)/2
let icp_ua = inom*1e6
print icp_ua
meas dc iup_200m find iup at=0.2
meas dc idn_200m find idn at=0.2
meas dc iup_500m find iup at=0.5
meas dc idn_500m find idn at=0.5
meas dc mism_200m_pct find mismatch at=0.2
meas dc mism_350m_pct find mismatch at=0.35
meas dc mism_500m_pct find mismatch at=0.5
* compliance: both currents within 10% of their mean at vmid, matched within 2%
let good = (abs(iup/inom-1) le 0.1) and (abs(idn/inom-1) le 0.1) and (abs(mismatch) le 2)
meas dc compliance_low when good=0.5 rise=1
meas dc compliance_high when good=0.5 fall=last

* coarse table, 50 mV steps
dc vforce 0 $sweep_end 50m
let iup_ua = -i(vmeas_up)*1e6
let idn_ua = i(vmeas_dn)*1e6
let mismatch_pct = 200*(iup_ua-idn_ua)/(iup_ua+idn_ua)
print iup_ua idn_ua mismatch_pct
.endc
.end

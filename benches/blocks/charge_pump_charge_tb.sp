charge_pump transient bench: charge per cycle against up and dn widths
.include header.spice
.include spice/charge_pump.sp
.include spice/loop_capacitor.sp

* ----------------------------------------------------------------------------
* supplies and pump bias
* ----------------------------------------------------------------------------
.param icp=75u
.param period=833.33p edge=25p
.param up_width=40p dn_width=40p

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
* detector outputs through 50 ohm
* ----------------------------------------------------------------------------
* Both pulses end together at the detector reset, 1.2 ns into the run and
* once a period after. Widths are at 50% of the swing.
.param reset_time=1.2n
Vup_s   up_s  vss pulse(0 {vdd} {reset_time-up_width-edge/2} {edge} {edge} {up_width-edge} {period})
Vupb_s  upb_s vss pulse({vdd} 0 {reset_time-up_width-edge/2} {edge} {edge} {up_width-edge} {period})
Vdn_s   dn_s  vss pulse(0 {vdd} {reset_time-dn_width-edge/2} {edge} {edge} {dn_width-edge} {period})
Vdnb_s  dnb_s vss pulse({vdd} 0 {reset_time-dn_width-edge/2} {edge} {edge} {dn_width-edge} {period})
Rup     up_s  up  50
Rupb    upb_s upb 50
Rdn     dn_s  dn  50
Rdnb    dnb_s dnb 50

* preset_mid sets vctrl to vmid, then the pump runs
Vpreset preset_mid vss pwl(0 {vdd} 0.5n {vdd} 0.525n 0)

* ----------------------------------------------------------------------------
* pump on the loop capacitor
* ----------------------------------------------------------------------------
xpump   up upb dn dnb vctrl vcp_n vcp_p vdd preset_mid vss vss
+       vmid vlow vhigh vdd vss charge_pump
Vsense  vctrl vcap 0
xcap    vcap vss loop_capacitor

Cw_vctrl vcap  vss {2.0f*cap_scale*wire_scale}
Cw_up    up    vss {0.15f*cap_scale*wire_scale}
Cw_upb   upb   vss {0.15f*cap_scale*wire_scale}
Cw_dn    dn    vss {0.15f*cap_scale*wire_scale}
Cw_dnb   dnb   vss {0.15f*cap_scale*wire_scale}
Cw_vcp_n vcp_n vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p vss {0.15f*cap_scale*wire_scale}

.option method=trap

* ----------------------------------------------------------------------------
* width sweep, charge over cycles 2 to 5
* ----------------------------------------------------------------------------
.control
compose up_list values 30 30 30 30 30 30 30 30 32 35 40 50 60 80 100 40
compose dn_list values 100 80 60 50 40 35 32 30 30 30 30 30 30 30 30 40
let runs = length(up_list)
let charge_fc = vector(runs)
let diff_ps = vector(runs)
let i = 0
while i < runs
  let wu = up_list[i]*1e-12
  let wd = dn_list[i]*1e-12
  alterparam up_width = $&wu
  alterparam dn_width = $&wd
  reset
  tran 1p 5.4n
  meas tran width_up trig v(up) val=0.35 rise=3 targ v(up) val=0.35 fall=3
  meas tran width_dn trig v(dn) val=0.35 rise=3 targ v(dn) val=0.35 fall=3
  meas tran charge integ i(vsense) from=1.5n to=4.8333n
  let diff_ps[i] = (width_up - width_dn)*1e12
  let charge_fc[i] = charge/4*1e15
  let i = i + 1
end
print up_list dn_list diff_ps charge_fc

* gain from the +-70 ps points, offset and dead zone from the small steps
let gain = (charge_fc[14] - charge_fc[0])/(diff_ps[14] - diff_ps[0])
let gain_ua = gain*1000
let offset_30p_fc = charge_fc[7]
let offset_40p_fc = charge_fc[15]
let step_p2_ua = 1000*(charge_fc[8] - charge_fc[7])/(diff_ps[8] - diff_ps[7])
let step_m2_ua = 1000*(charge_fc[7] - charge_fc[6])/(diff_ps[7] - diff_ps[6])
let line = charge_fc - offset_30p_fc - gain*diff_ps
let worst_nonlinearity_fc = maximum(abs(line[0,14]))
echo "charge_gain_ua = $&gain_ua"
echo "charge_30p_both_fc = $&offset_30p_fc"
echo "charge_40p_both_fc = $&offset_40p_fc"
echo "step_gain_up2ps_ua = $&step_p2_ua"
echo "step_gain_dn2ps_ua = $&step_m2_ua"
echo "worst_nonlinearity_fc = $&worst_nonlinearity_fc"
.endc
.end

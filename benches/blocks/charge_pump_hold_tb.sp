charge_pump hold bench: preset settling and vctrl leakage with the pump disabled
.include header.spice
.include spice/charge_pump.sp
.include spice/loop_capacitor.sp

* ----------------------------------------------------------------------------
* supplies and pump bias
* ----------------------------------------------------------------------------
.param icp=75u
.param period=833.33p edge=25p
.param up_width=100p dn_width=30p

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
* detector outputs through 50 ohm, widest up against narrowest dn
* ----------------------------------------------------------------------------
.param reset_time=1.2n
Vup_s   up_s  vss pulse(0 {vdd} {reset_time-up_width-edge/2} {edge} {edge} {up_width-edge} {period})
Vupb_s  upb_s vss pulse({vdd} 0 {reset_time-up_width-edge/2} {edge} {edge} {up_width-edge} {period})
Vdn_s   dn_s  vss pulse(0 {vdd} {reset_time-dn_width-edge/2} {edge} {edge} {dn_width-edge} {period})
Vdnb_s  dnb_s vss pulse({vdd} 0 {reset_time-dn_width-edge/2} {edge} {edge} {dn_width-edge} {period})
Rup     up_s  up  50
Rupb    upb_s upb 50
Rdn     dn_s  dn  50
Rdnb    dnb_s dnb 50

* ----------------------------------------------------------------------------
* preset sequence: slow, fast, slow, mid, then 100 ns of hold
* ----------------------------------------------------------------------------
* pump_en stays low throughout, as in the band search
Vslow   slow_s vss pwl(0 {vdd} 3n {vdd} 3.025n 0 6.05n 0 6.075n {vdd} 9n {vdd} 9.025n 0)
Vfast   fast_s vss pwl(0 0 3.05n 0 3.075n {vdd} 6n {vdd} 6.025n 0)
Vmids   mid_s  vss pwl(0 0 9.05n 0 9.075n {vdd} 12n {vdd} 12.025n 0)
Ven     en_s   vss 0
Rslow   slow_s preset_slow 50
Rfast   fast_s preset_fast 50
Rmid    mid_s  preset_mid  50
Ren     en_s   pump_en     50

* ----------------------------------------------------------------------------
* pump on the loop capacitor
* ----------------------------------------------------------------------------
xpump   up upb dn dnb vctrl vcp_n vcp_p pump_en preset_mid preset_fast preset_slow
+       vmid vlow vhigh vdd vss charge_pump
xcap    vctrl vss loop_capacitor

Cw_vctrl       vctrl       vss {2.0f*cap_scale*wire_scale}
Cw_up          up          vss {0.15f*cap_scale*wire_scale}
Cw_upb         upb         vss {0.15f*cap_scale*wire_scale}
Cw_dn          dn          vss {0.15f*cap_scale*wire_scale}
Cw_dnb         dnb         vss {0.15f*cap_scale*wire_scale}
Cw_vcp_n       vcp_n       vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p       vcp_p       vss {0.15f*cap_scale*wire_scale}
Cw_preset_mid  preset_mid  vss {1.0f*cap_scale*wire_scale}
Cw_preset_fast preset_fast vss {1.0f*cap_scale*wire_scale}
Cw_preset_slow preset_slow vss {1.0f*cap_scale*wire_scale}
Cw_pump_en     pump_en     vss {1.0f*cap_scale*wire_scale}

.option method=trap

.control
tran 2p 112.1n

* settling to within 2 mV, from the preset edge at 50%
meas tran fast_cross when v(vctrl)=0.498 cross=1 td=3.06n
meas tran slow_cross when v(vctrl)=0.202 cross=1 td=6.06n
meas tran mid_cross  when v(vctrl)=0.348 cross=1 td=9.06n
let preset_fast_settle_ns = fast_cross*1e9 - 3.0625
let preset_slow_settle_ns = slow_cross*1e9 - 6.0625
let preset_mid_settle_ns  = mid_cross*1e9 - 9.0625
print preset_fast_settle_ns preset_slow_settle_ns preset_mid_settle_ns

* hold over 100 ns from vmid
meas tran vctrl_hold_start find v(vctrl) at=12.1n
meas tran vctrl_hold_end   find v(vctrl) at=112.1n
let hold_drift_uv = (vctrl_hold_end - vctrl_hold_start)*1e6
let hold_leak_pa  = hold_drift_uv*1e-6*500e-15/100e-9*1e12
let preset_release_uv = (vctrl_hold_start - 0.35)*1e6
print hold_drift_uv hold_leak_pa preset_release_uv
.endc
.end

* ----------------------------------------------------------------------------
* charge_pump.sp  Current-steering pump with replica and error amplifier
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb vctrl vcp_n vcp_p pump_en preset_mid
+ preset_fast preset_slow vmid vlow vhigh vdd vss

* ----------------------------------------------------------------------------
* switch drive, gated by pump_en
* ----------------------------------------------------------------------------
Nen_p    pump_enb pump_en  vdd      vdd pmos_lvt  l=20n nfin=2  ; logic
Nen_n    pump_enb pump_en  vss      vss nmos_lvt  l=20n nfin=2  ; logic

* up_onb = nand(up, pump_en) and up_on = nor(upb, pump_enb) switch together
Nupb_pa  up_onb   up       vdd      vdd pmos_lvt  l=20n nfin=4  ; drives 24-fin switch
Nupb_pb  up_onb   pump_en  vdd      vdd pmos_lvt  l=20n nfin=4  ; drives 24-fin switch
Nupb_na  up_onb   up       upb_mid  vss nmos_lvt  l=20n nfin=4  ; series pair
Nupb_nb  upb_mid  pump_en  vss      vss nmos_lvt  l=20n nfin=4  ; series pair
Nup_pa   up_on    upb      up_mid   vdd pmos_lvt  l=20n nfin=6  ; series pair, pmos weaker
Nup_pb   up_mid   pump_enb vdd      vdd pmos_lvt  l=20n nfin=6  ; series pair, pmos weaker
Nup_na   up_on    upb      vss      vss nmos_lvt  l=20n nfin=3  ; drives 24-fin switch
Nup_nb   up_on    pump_enb vss      vss nmos_lvt  l=20n nfin=3  ; drives 24-fin switch

* dn_on = nor(dnb, pump_enb) and dn_onb = nand(dn, pump_en)
Ndn_pa   dn_on    dnb      dn_mid   vdd pmos_lvt  l=20n nfin=6  ; series pair, pmos weaker
Ndn_pb   dn_mid   pump_enb vdd      vdd pmos_lvt  l=20n nfin=6  ; series pair, pmos weaker
Ndn_na   dn_on    dnb      vss      vss nmos_lvt  l=20n nfin=3  ; drives 16-fin switch
Ndn_nb   dn_on    pump_enb vss      vss nmos_lvt  l=20n nfin=3  ; drives 16-fin switch
Ndnb_pa  dn_onb   dn       vdd      vdd pmos_lvt  l=20n nfin=4  ; drives 16-fin switch
Ndnb_pb  dn_onb   pump_en  vdd      vdd pmos_lvt  l=20n nfin=4  ; drives 16-fin switch
Ndnb_na  dn_onb   dn       dnb_mid  vss nmos_lvt  l=20n nfin=4  ; series pair
Ndnb_nb  dnb_mid  pump_en  vss      vss nmos_lvt  l=20n nfin=4  ; series pair

* ----------------------------------------------------------------------------
* main source and sink, steered between vctrl and steer
* ----------------------------------------------------------------------------
* Each source is two strings of two unit devices: the unit's W/L, so the
* current mirrors 1:1, on four times the gate area for matching.
Nup_a1   up_mid1  trim     vdd      vdd pmos_lvt  l=40n nfin=8  ; unit, matching
Nup_a2   up_src   trim     up_mid1  vdd pmos_lvt  l=40n nfin=8  ; unit, matching
Nup_b1   up_mid2  trim     vdd      vdd pmos_lvt  l=40n nfin=8  ; unit, matching
Nup_b2   up_src   trim     up_mid2  vdd pmos_lvt  l=40n nfin=8  ; unit, matching
Ndn_a1   dn_mid1  vcp_n    vss      vss nmos_lvt  l=40n nfin=8  ; unit, matching
Ndn_a2   dn_src   vcp_n    dn_mid1  vss nmos_lvt  l=40n nfin=8  ; unit, matching
Ndn_b1   dn_mid2  vcp_n    vss      vss nmos_lvt  l=40n nfin=8  ; unit, matching
Ndn_b2   dn_src   vcp_n    dn_mid2  vss nmos_lvt  l=40n nfin=8  ; unit, matching

Nsw_up   vctrl    up_onb   up_src   vdd pmos_slvt l=20n nfin=24 ; about 27 mV drop at Icp
Nsw_upr  steer    up_on    up_src   vdd pmos_slvt l=20n nfin=24 ; matches Nsw_up
Nsw_dn   vctrl    dn_on    dn_src   vss nmos_slvt l=20n nfin=16 ; about 27 mV drop at Icp
Nsw_dnr  steer    dn_onb   dn_src   vss nmos_slvt l=20n nfin=16 ; matches Nsw_dn

* ----------------------------------------------------------------------------
* replica branch
* ----------------------------------------------------------------------------
Nrup_a1  rup_mid1 trim     vdd      vdd pmos_lvt  l=40n nfin=8  ; copy of main source
Nrup_a2  rep_up   trim     rup_mid1 vdd pmos_lvt  l=40n nfin=8  ; copy of main source
Nrup_b1  rup_mid2 trim     vdd      vdd pmos_lvt  l=40n nfin=8  ; copy of main source
Nrup_b2  rep_up   trim     rup_mid2 vdd pmos_lvt  l=40n nfin=8  ; copy of main source
Nrdn_a1  rdn_mid1 vcp_n    vss      vss nmos_lvt  l=40n nfin=8  ; copy of main sink
Nrdn_a2  rep_dn   vcp_n    rdn_mid1 vss nmos_lvt  l=40n nfin=8  ; copy of main sink
Nrdn_b1  rdn_mid2 vcp_n    vss      vss nmos_lvt  l=40n nfin=8  ; copy of main sink
Nrdn_b2  rep_dn   vcp_n    rdn_mid2 vss nmos_lvt  l=40n nfin=8  ; copy of main sink
Nsw_rup  replica  vss      rep_up   vdd pmos_slvt l=20n nfin=24 ; closed copy of Nsw_up
Nsw_rdn  replica  vdd      rep_dn   vss nmos_slvt l=20n nfin=16 ; closed copy of Nsw_dn

* ----------------------------------------------------------------------------
* steering node buffer
* ----------------------------------------------------------------------------
* Complementary input pairs with tied outputs cover vctrl from 0.2 V to 0.5 V
Nbt_n    buf_nt   vcp_n    vss      vss nmos_lvt  l=40n nfin=4  ; Icp/2 tail
Nbi_na   buf_pm   vctrl    buf_nt   vss nmos_slvt l=20n nfin=8  ; input pair
Nbi_nb   steer    steer    buf_nt   vss nmos_slvt l=20n nfin=8  ; input pair
Nbl_pa   buf_pm   buf_pm   vdd      vdd pmos_slvt l=40n nfin=4  ; mirror load
Nbl_pb   steer    buf_pm   vdd      vdd pmos_slvt l=40n nfin=4  ; mirror load
Nbt_p    buf_pt   vcp_p    vdd      vdd pmos_lvt  l=40n nfin=4  ; Icp/2 tail
Nbi_pa   buf_nm   vctrl    buf_pt   vdd pmos_slvt l=20n nfin=8  ; input pair
Nbi_pb   steer    steer    buf_pt   vdd pmos_slvt l=20n nfin=8  ; input pair
Nbl_na   buf_nm   buf_nm   vss      vss nmos_slvt l=40n nfin=4  ; mirror load
Nbl_nb   steer    buf_nm   vss      vss nmos_slvt l=40n nfin=4  ; mirror load

* The buffer slews at only Icp/2, so the hold capacitor carries a lone
* 100 ps pulse while the buffer catches up
Csteer   steer    vss      {100f*cap_scale}

* ----------------------------------------------------------------------------
* error amplifier
* ----------------------------------------------------------------------------
* replica above vctrl pulls err_out down and trim up, which cuts the source
Net_n    err_nt   vcp_n    vss      vss nmos_lvt  l=40n nfin=1  ; Icp/8 tail
Nei_na   err_pm   vctrl    err_nt   vss nmos_slvt l=40n nfin=4  ; input pair, offset
Nei_nb   err_out  replica  err_nt   vss nmos_slvt l=40n nfin=4  ; input pair, offset
Nel_pa   err_pm   err_pm   vdd      vdd pmos_slvt l=40n nfin=2  ; mirror load
Nel_pb   err_out  err_pm   vdd      vdd pmos_slvt l=40n nfin=2  ; mirror load
Net_p    err_pt   vcp_p    vdd      vdd pmos_lvt  l=40n nfin=1  ; Icp/8 tail
Nei_pa   err_nm   vctrl    err_pt   vdd pmos_slvt l=40n nfin=4  ; input pair, offset
Nei_pb   err_out  replica  err_pt   vdd pmos_slvt l=40n nfin=4  ; input pair, offset
Nel_na   err_nm   err_nm   vss      vss nmos_slvt l=40n nfin=2  ; mirror load
Nel_nb   err_out  err_nm   vss      vss nmos_slvt l=40n nfin=2  ; mirror load

* Second stage, because neither input pair can swing its output to the
* trim level when vctrl sits near the far end of the range
Nes_p    trim     err_out  vdd      vdd pmos_slvt l=40n nfin=4  ; err_out near 0.38 V
Nes_n    trim     vcp_n    vss      vss nmos_lvt  l=40n nfin=2  ; Icp/4 load

Rzero    err_out  err_zero {5k*res_scale}
Cmiller  err_zero trim     {500f*cap_scale}

* ----------------------------------------------------------------------------
* presets
* ----------------------------------------------------------------------------
Npm_ip   preset_midb  preset_mid  vdd vdd pmos_lvt  l=20n nfin=2  ; logic
Npm_in   preset_midb  preset_mid  vss vss nmos_lvt  l=20n nfin=2  ; logic
Npf_ip   preset_fastb preset_fast vdd vdd pmos_lvt  l=20n nfin=2  ; logic
Npf_in   preset_fastb preset_fast vss vss nmos_lvt  l=20n nfin=2  ; logic
Nps_ip   preset_slowb preset_slow vdd vdd pmos_lvt  l=20n nfin=2  ; logic
Nps_in   preset_slowb preset_slow vss vss nmos_lvt  l=20n nfin=2  ; logic

Npm_n    vctrl preset_mid   vmid  vss nmos_slvt l=20n nfin=16 ; 500 fF in 2 ns
Npm_p    vctrl preset_midb  vmid  vdd pmos_slvt l=20n nfin=16 ; 500 fF in 2 ns
Npf_n    vctrl preset_fast  vhigh vss nmos_slvt l=20n nfin=16 ; 500 fF in 2 ns
Npf_p    vctrl preset_fastb vhigh vdd pmos_slvt l=20n nfin=16 ; 500 fF in 2 ns
Nps_n    vctrl preset_slow  vlow  vss nmos_slvt l=20n nfin=16 ; 500 fF in 2 ns
Nps_p    vctrl preset_slowb vlow  vdd pmos_slvt l=20n nfin=16 ; 500 fF in 2 ns

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_pump_enb     pump_enb     vss {0.15f*cap_scale*wire_scale}
Cw_up_on        up_on        vss {0.15f*cap_scale*wire_scale}
Cw_up_onb       up_onb       vss {0.15f*cap_scale*wire_scale}
Cw_dn_on        dn_on        vss {0.15f*cap_scale*wire_scale}
Cw_dn_onb       dn_onb       vss {0.15f*cap_scale*wire_scale}
Cw_upb_mid      upb_mid      vss {0.15f*cap_scale*wire_scale}
Cw_up_mid       up_mid       vss {0.15f*cap_scale*wire_scale}
Cw_dn_mid       dn_mid       vss {0.15f*cap_scale*wire_scale}
Cw_dnb_mid      dnb_mid      vss {0.15f*cap_scale*wire_scale}
Cw_up_src       up_src       vss {0.15f*cap_scale*wire_scale}
Cw_dn_src       dn_src       vss {0.15f*cap_scale*wire_scale}
Cw_up_mid1      up_mid1      vss {0.15f*cap_scale*wire_scale}
Cw_up_mid2      up_mid2      vss {0.15f*cap_scale*wire_scale}
Cw_dn_mid1      dn_mid1      vss {0.15f*cap_scale*wire_scale}
Cw_dn_mid2      dn_mid2      vss {0.15f*cap_scale*wire_scale}
Cw_steer        steer        vss {0.15f*cap_scale*wire_scale}
Cw_rep_up       rep_up       vss {0.15f*cap_scale*wire_scale}
Cw_rep_dn       rep_dn       vss {0.15f*cap_scale*wire_scale}
Cw_rup_mid1     rup_mid1     vss {0.15f*cap_scale*wire_scale}
Cw_rup_mid2     rup_mid2     vss {0.15f*cap_scale*wire_scale}
Cw_rdn_mid1     rdn_mid1     vss {0.15f*cap_scale*wire_scale}
Cw_rdn_mid2     rdn_mid2     vss {0.15f*cap_scale*wire_scale}
Cw_replica      replica      vss {0.15f*cap_scale*wire_scale}
Cw_buf_nt       buf_nt       vss {0.15f*cap_scale*wire_scale}
Cw_buf_pt       buf_pt       vss {0.15f*cap_scale*wire_scale}
Cw_buf_pm       buf_pm       vss {0.15f*cap_scale*wire_scale}
Cw_buf_nm       buf_nm       vss {0.15f*cap_scale*wire_scale}
Cw_err_nt       err_nt       vss {0.15f*cap_scale*wire_scale}
Cw_err_pt       err_pt       vss {0.15f*cap_scale*wire_scale}
Cw_err_pm       err_pm       vss {0.15f*cap_scale*wire_scale}
Cw_err_nm       err_nm       vss {0.15f*cap_scale*wire_scale}
Cw_err_out      err_out      vss {0.15f*cap_scale*wire_scale}
Cw_err_zero     err_zero     vss {0.15f*cap_scale*wire_scale}
Cw_trim         trim         vss {0.15f*cap_scale*wire_scale}
Cw_preset_midb  preset_midb  vss {0.15f*cap_scale*wire_scale}
Cw_preset_fastb preset_fastb vss {0.15f*cap_scale*wire_scale}
Cw_preset_slowb preset_slowb vss {0.15f*cap_scale*wire_scale}
.ends charge_pump

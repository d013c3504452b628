* ----------------------------------------------------------------------------
* charge_pump.sp  Current-steering pump with replica and error amplifier
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb vctrl vcp_n vcp_p pump_en preset_mid
+ preset_fast preset_slow vmid vlow vhigh vdd vss

* ----------------------------------------------------------------------------
* switch drive, gated by pump_en
* ----------------------------------------------------------------------------
Nen_p    pump_enb pump_en  vdd      vdd pmos_lvt  l=20n nfin=4   ; logic, drives the doubled gates
Nen_n    pump_enb pump_en  vss      vss nmos_lvt  l=20n nfin=4   ; logic, drives the doubled gates

* Switch-edge timing adds to the static phase error one for one, so every
* driver is twice the width the 48-fin and 32-fin switches need for speed.

* up_onb = nand(up, pump_en) and up_on = nor(upb, pump_enb) switch together
Nupb_pa  up_onb   up       vdd      vdd pmos_lvt  l=20n nfin=12  ; drives 48-fin switch
Nupb_pb  up_onb   pump_en  vdd      vdd pmos_lvt  l=20n nfin=12  ; drives 48-fin switch
Nupb_na  up_onb   up       upb_mid  vss nmos_lvt  l=20n nfin=12  ; series pair
Nupb_nb  upb_mid  pump_en  vss      vss nmos_lvt  l=20n nfin=12  ; series pair
Nup_pa   up_on    upb      up_mid   vdd pmos_lvt  l=20n nfin=16  ; series pair, pmos weaker
Nup_pb   up_mid   pump_enb vdd      vdd pmos_lvt  l=20n nfin=16  ; series pair, pmos weaker
Nup_na   up_on    upb      vss      vss nmos_lvt  l=20n nfin=8   ; drives 48-fin switch
Nup_nb   up_on    pump_enb vss      vss nmos_lvt  l=20n nfin=8   ; drives 48-fin switch

* dn_on = nor(dnb, pump_enb) and dn_onb = nand(dn, pump_en)
* The nor's pull-down is as wide as its series pull-up. At half that width
* the dn switch opened 1.6 ps after the up switch and set a nominal static
* error of 2.8 ps at ss.
Ndn_pa   dn_on    dnb      dn_mid   vdd pmos_lvt  l=20n nfin=12  ; series pair, pmos weaker
Ndn_pb   dn_mid   pump_enb vdd      vdd pmos_lvt  l=20n nfin=12  ; series pair, pmos weaker
Ndn_na   dn_on    dnb      vss      vss nmos_lvt  l=20n nfin=12  ; opens dn with the up switch
Ndn_nb   dn_on    pump_enb vss      vss nmos_lvt  l=20n nfin=12  ; opens dn with the up switch
Ndnb_pa  dn_onb   dn       vdd      vdd pmos_lvt  l=20n nfin=8   ; drives 32-fin switch
Ndnb_pb  dn_onb   pump_en  vdd      vdd pmos_lvt  l=20n nfin=8   ; drives 32-fin switch
Ndnb_na  dn_onb   dn       dnb_mid  vss nmos_lvt  l=20n nfin=8   ; series pair
Ndnb_nb  dnb_mid  pump_en  vss      vss nmos_lvt  l=20n nfin=8   ; series pair

* ----------------------------------------------------------------------------
* internal sink bias
* ----------------------------------------------------------------------------
* The sinks are strings of four 40 nm devices, wide enough to stay in weak
* inversion, so they keep their current down to 0.19 V of drain. A string
* cannot mirror the bias generator's single-device unit, so a copy of Icp/2
* is sent into a diode string of the same shape.
*
* Every string has three wide devices from the rail and a drain-end device
* of a third of their width. The rail devices set the current, and the
* 384-fin ones hold the up and dn mismatch near 1%. The narrow drain end,
* a cascode in the string, sets little of the current and keeps the
* switched node light, because that node jumps by the buffer offset at
* every pulse.
Nbias_p  nbias    vcp_p    vdd      vdd pmos_lvt  l=40n nfin=4   ; Icp/2 from the 8-fin unit
Nbias_1  nbias    nbias    nbias_1  vss nmos_lvt  l=40n nfin=64  ; half a sink string
Nbias_2  nbias_1  nbias    nbias_2  vss nmos_lvt  l=40n nfin=192 ; half a sink string
Nbias_3  nbias_2  nbias    nbias_3  vss nmos_lvt  l=40n nfin=192 ; half a sink string
Nbias_4  nbias_3  nbias    vss      vss nmos_lvt  l=40n nfin=192 ; half a sink string

* ----------------------------------------------------------------------------
* up source bias
* ----------------------------------------------------------------------------
* A quarter-size copy of the up source, diode-connected and fed from a
* quarter-size sink, sets trim within a few percent. The error amplifier
* corrects the rest with its output current.
Ntf_1    trim     nbias    tf_1     vss nmos_lvt  l=40n nfin=32  ; Icp/4 feed
Ntf_2    tf_1     nbias    tf_2     vss nmos_lvt  l=40n nfin=96  ; Icp/4 feed
Ntf_3    tf_2     nbias    tf_3     vss nmos_lvt  l=40n nfin=96  ; Icp/4 feed
Ntf_4    tf_3     nbias    vss      vss nmos_lvt  l=40n nfin=96  ; Icp/4 feed
Ntd_1    td_1     trim     vdd      vdd pmos_lvt  l=40n nfin=96  ; quarter up source
Ntd_2    td_2     trim     td_1     vdd pmos_lvt  l=40n nfin=96  ; quarter up source
Ntd_3    td_3     trim     td_2     vdd pmos_lvt  l=40n nfin=96  ; quarter up source
Ntd_4    trim     trim     td_3     vdd pmos_lvt  l=40n nfin=32  ; quarter up source

* ----------------------------------------------------------------------------
* main source and sink, steered between vctrl and steer
* ----------------------------------------------------------------------------
Nup_1    up_1     trim     vdd      vdd pmos_lvt  l=40n nfin=384 ; weak inversion, Icp, wide for matching
Nup_2    up_2     trim     up_1     vdd pmos_lvt  l=40n nfin=384 ; weak inversion, Icp, wide for matching
Nup_3    up_3     trim     up_2     vdd pmos_lvt  l=40n nfin=384 ; weak inversion, Icp, wide for matching
Nup_4    up_src   trim     up_3     vdd pmos_lvt  l=40n nfin=128 ; drain end, light switched node
Ndn_1    dn_1     nbias    vss      vss nmos_lvt  l=40n nfin=384 ; weak inversion, Icp, wide for matching
Ndn_2    dn_2     nbias    dn_1     vss nmos_lvt  l=40n nfin=384 ; weak inversion, Icp, wide for matching
Ndn_3    dn_3     nbias    dn_2     vss nmos_lvt  l=40n nfin=384 ; weak inversion, Icp, wide for matching
Ndn_4    dn_src   nbias    dn_3     vss nmos_lvt  l=40n nfin=128 ; drain end, light switched node

Nsw_up   vctrl    up_onb   up_src   vdd pmos_slvt l=20n nfin=48  ; low drop at 110 uA
Nsw_upr  steer    up_on    up_src   vdd pmos_slvt l=20n nfin=48  ; matches Nsw_up
Nsw_dn   vctrl    dn_on    dn_src   vss nmos_slvt l=20n nfin=32  ; low drop at 110 uA
Nsw_dnr  steer    dn_onb   dn_src   vss nmos_slvt l=20n nfin=32  ; matches Nsw_dn

* ----------------------------------------------------------------------------
* replica branch
* ----------------------------------------------------------------------------
Nrup_1   rup_1    trim     vdd      vdd pmos_lvt  l=40n nfin=384 ; copy of main source
Nrup_2   rup_2    trim     rup_1    vdd pmos_lvt  l=40n nfin=384 ; copy of main source
Nrup_3   rup_3    trim     rup_2    vdd pmos_lvt  l=40n nfin=384 ; copy of main source
Nrup_4   rep_up   trim     rup_3    vdd pmos_lvt  l=40n nfin=128 ; copy of main source
Nrdn_1   rdn_1    nbias    vss      vss nmos_lvt  l=40n nfin=384 ; copy of main sink
Nrdn_2   rdn_2    nbias    rdn_1    vss nmos_lvt  l=40n nfin=384 ; copy of main sink
Nrdn_3   rdn_3    nbias    rdn_2    vss nmos_lvt  l=40n nfin=384 ; copy of main sink
Nrdn_4   rep_dn   nbias    rdn_3    vss nmos_lvt  l=40n nfin=128 ; copy of main sink
Nsw_rup  replica  vss      rep_up   vdd pmos_slvt l=20n nfin=48  ; closed copy of Nsw_up
Nsw_rdn  replica  vdd      rep_dn   vss nmos_slvt l=20n nfin=32  ; closed copy of Nsw_dn

* The replica node is the dominant pole of the trim loop. While vctrl
* ramps, the current that charges this capacitor also flows in the main up
* source, so it is kept small against the loop capacitor.
Creplica replica  vss      {200f*cap_scale}

* ----------------------------------------------------------------------------
* steering node buffer
* ----------------------------------------------------------------------------
* Complementary input pairs with tied outputs cover vctrl from 0.2 V to 0.5 V.
* The buffer offset is charge shared into vctrl at every switch edge, so
* its pairs and mirror loads are eight times the width that speed needs.
Nbt_n    buf_nt   vcp_n    vss      vss nmos_lvt  l=40n nfin=4   ; Icp/2 tail
Nbi_na   buf_pm   vctrl    buf_nt   vss nmos_slvt l=20n nfin=64  ; input pair, wide for low offset
Nbi_nb   steer    steer    buf_nt   vss nmos_slvt l=20n nfin=64  ; input pair, wide for low offset
Nbl_pa   buf_pm   buf_pm   vdd      vdd pmos_slvt l=40n nfin=32  ; mirror load, wide for low offset
Nbl_pb   steer    buf_pm   vdd      vdd pmos_slvt l=40n nfin=32  ; mirror load, wide for low offset
Nbt_p    buf_pt   vcp_p    vdd      vdd pmos_lvt  l=40n nfin=4   ; Icp/2 tail
Nbi_pa   buf_nm   vctrl    buf_pt   vdd pmos_slvt l=20n nfin=64  ; input pair, wide for low offset
Nbi_pb   steer    steer    buf_pt   vdd pmos_slvt l=20n nfin=64  ; input pair, wide for low offset
Nbl_na   buf_nm   buf_nm   vss      vss nmos_slvt l=40n nfin=32  ; mirror load, wide for low offset
Nbl_nb   steer    buf_nm   vss      vss nmos_slvt l=40n nfin=32  ; mirror load, wide for low offset

* The buffer slews at only Icp/2, so the hold capacitor carries a lone
* 100 ps pulse while the buffer catches up
Csteer   steer    vss      {100f*cap_scale}

* ----------------------------------------------------------------------------
* error amplifier
* ----------------------------------------------------------------------------
* Both input pairs work into diode loads and reach trim only through
* mirrors, so trim can swing to either rail whatever the input level.
Net_n    err_nt   vcp_n    vss      vss nmos_lvt  l=40n nfin=1  ; Icp/8 tail
Nei_na   err_pa   vctrl    err_nt   vss nmos_slvt l=40n nfin=4  ; input pair
Nei_nb   err_pb   replica  err_nt   vss nmos_slvt l=40n nfin=4  ; input pair
Nel_pa   err_pa   err_pa   vdd      vdd pmos_slvt l=40n nfin=4  ; diode load
Nel_pb   err_pb   err_pb   vdd      vdd pmos_slvt l=40n nfin=4  ; diode load
Net_p    err_pt   vcp_p    vdd      vdd pmos_lvt  l=40n nfin=1  ; Icp/8 tail
Nei_pa   err_na   vctrl    err_pt   vdd pmos_slvt l=40n nfin=4  ; input pair
Nei_pb   err_nb   replica  err_pt   vdd pmos_slvt l=40n nfin=4  ; input pair
Nel_na   err_na   err_na   vss      vss nmos_slvt l=40n nfin=4  ; diode load
Nel_nb   err_nb   err_nb   vss      vss nmos_slvt l=40n nfin=4  ; diode load

* each pair's vctrl side crosses over to the other pair's output diode
Nex_p    err_nb   err_pa   vdd      vdd pmos_slvt l=40n nfin=4  ; 1:1 with Nel_pa
Nex_n    err_pb   err_na   vss      vss nmos_slvt l=40n nfin=4  ; 1:1 with Nel_na

* replica above vctrl raises trim, which cuts the up source
Neo_p    trim     err_pb   vdd      vdd pmos_slvt l=40n nfin=4  ; 1:1 with Nel_pb
Neo_n    trim     err_nb   vss      vss nmos_slvt l=40n nfin=4  ; 1:1 with Nel_nb

* ----------------------------------------------------------------------------
* presets
* ----------------------------------------------------------------------------
Npm_ip   preset_midb  preset_mid  vdd vdd pmos_lvt  l=20n nfin=4  ; drives 24-fin gate
Npm_in   preset_midb  preset_mid  vss vss nmos_lvt  l=20n nfin=4  ; drives 24-fin gate
Npf_ip   preset_fastb preset_fast vdd vdd pmos_lvt  l=20n nfin=4  ; drives 24-fin gate
Npf_in   preset_fastb preset_fast vss vss nmos_lvt  l=20n nfin=4  ; drives 24-fin gate
Nps_ip   preset_slowb preset_slow vdd vdd pmos_lvt  l=20n nfin=4  ; drives 24-fin gate
Nps_in   preset_slowb preset_slow vss vss nmos_lvt  l=20n nfin=4  ; drives 24-fin gate

Npm_n    vctrl preset_mid   vmid  vss nmos_slvt l=20n nfin=24 ; about 350 ohm at ss
Npm_p    vctrl preset_midb  vmid  vdd pmos_slvt l=20n nfin=24 ; about 350 ohm at ss
Npf_n    vctrl preset_fast  vhigh vss nmos_slvt l=20n nfin=24 ; about 350 ohm at ss
Npf_p    vctrl preset_fastb vhigh vdd pmos_slvt l=20n nfin=24 ; about 350 ohm at ss
Nps_n    vctrl preset_slow  vlow  vss nmos_slvt l=20n nfin=24 ; about 350 ohm at ss
Nps_p    vctrl preset_slowb vlow  vdd pmos_slvt l=20n nfin=24 ; about 350 ohm at ss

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
Cw_nbias        nbias        vss {0.15f*cap_scale*wire_scale}
Cw_nbias_1      nbias_1      vss {0.15f*cap_scale*wire_scale}
Cw_nbias_2      nbias_2      vss {0.15f*cap_scale*wire_scale}
Cw_nbias_3      nbias_3      vss {0.15f*cap_scale*wire_scale}
Cw_tf_1         tf_1         vss {0.15f*cap_scale*wire_scale}
Cw_tf_2         tf_2         vss {0.15f*cap_scale*wire_scale}
Cw_tf_3         tf_3         vss {0.15f*cap_scale*wire_scale}
Cw_td_1         td_1         vss {0.15f*cap_scale*wire_scale}
Cw_td_2         td_2         vss {0.15f*cap_scale*wire_scale}
Cw_td_3         td_3         vss {0.15f*cap_scale*wire_scale}
Cw_up_1         up_1         vss {0.15f*cap_scale*wire_scale}
Cw_up_2         up_2         vss {0.15f*cap_scale*wire_scale}
Cw_up_3         up_3         vss {0.15f*cap_scale*wire_scale}
Cw_up_src       up_src       vss {0.15f*cap_scale*wire_scale}
Cw_dn_1         dn_1         vss {0.15f*cap_scale*wire_scale}
Cw_dn_2         dn_2         vss {0.15f*cap_scale*wire_scale}
Cw_dn_3         dn_3         vss {0.15f*cap_scale*wire_scale}
Cw_dn_src       dn_src       vss {0.15f*cap_scale*wire_scale}
Cw_rup_1        rup_1        vss {0.15f*cap_scale*wire_scale}
Cw_rup_2        rup_2        vss {0.15f*cap_scale*wire_scale}
Cw_rup_3        rup_3        vss {0.15f*cap_scale*wire_scale}
Cw_rep_up       rep_up       vss {0.15f*cap_scale*wire_scale}
Cw_rdn_1        rdn_1        vss {0.15f*cap_scale*wire_scale}
Cw_rdn_2        rdn_2        vss {0.15f*cap_scale*wire_scale}
Cw_rdn_3        rdn_3        vss {0.15f*cap_scale*wire_scale}
Cw_rep_dn       rep_dn       vss {0.15f*cap_scale*wire_scale}
Cw_replica      replica      vss {0.15f*cap_scale*wire_scale}
Cw_steer        steer        vss {0.15f*cap_scale*wire_scale}
Cw_buf_nt       buf_nt       vss {0.15f*cap_scale*wire_scale}
Cw_buf_pt       buf_pt       vss {0.15f*cap_scale*wire_scale}
Cw_buf_pm       buf_pm       vss {0.15f*cap_scale*wire_scale}
Cw_buf_nm       buf_nm       vss {0.15f*cap_scale*wire_scale}
Cw_err_nt       err_nt       vss {0.15f*cap_scale*wire_scale}
Cw_err_pt       err_pt       vss {0.15f*cap_scale*wire_scale}
Cw_err_pa       err_pa       vss {0.15f*cap_scale*wire_scale}
Cw_err_pb       err_pb       vss {0.15f*cap_scale*wire_scale}
Cw_err_na       err_na       vss {0.15f*cap_scale*wire_scale}
Cw_err_nb       err_nb       vss {0.15f*cap_scale*wire_scale}
Cw_trim         trim         vss {0.15f*cap_scale*wire_scale}
Cw_preset_midb  preset_midb  vss {0.15f*cap_scale*wire_scale}
Cw_preset_fastb preset_fastb vss {0.15f*cap_scale*wire_scale}
Cw_preset_slowb preset_slowb vss {0.15f*cap_scale*wire_scale}
.ends charge_pump

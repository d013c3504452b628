* ----------------------------------------------------------------------------
* bias_generator.sp  Steered-pair converter with coarse-switched mirror master
* ----------------------------------------------------------------------------
.subckt bias_generator vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5
+ vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd vss

* ----------------------------------------------------------------------------
* reference ladder
* ----------------------------------------------------------------------------
* A 1 kohm string keeps each level near 250 ohm, so a preset of the loop
* capacitor through the pump's switch settles in a few nanoseconds.
Rgate  vdd   vgate {280*res_scale}
Rtop   vgate vhigh {80*res_scale}
Rupper vhigh vqhigh {70*res_scale}
Rinner vqhigh vmid  {70*res_scale}
Rinnel vmid  vqlow  {70*res_scale}
Rlower vqlow vlow   {70*res_scale}
Rbot   vlow  vss   {360*res_scale}

* ----------------------------------------------------------------------------
* control to current
* ----------------------------------------------------------------------------
* The vmid side of the pair is folded through a pmos mirror and subtracted
* from a fixed ceiling. A pair output drained straight into vbp sat in triode
* above vmid and steered only 60% of its tail by vhigh.
Nceil   vbp    vgate common vss nmos_lvt  l=40n nfin=16 ; ceiling current
Ntail   tail   vgate common vss nmos_lvt  l=40n nfin=8  ; steered current, ceiling less floor
Nctrl   vdd    vctrl tail   vss nmos_slvt l=20n nfin=32 ; pair near weak inversion, steers within vlow to vhigh
Nbal    steer  vmid  tail   vss nmos_slvt l=20n nfin=32 ; pair near weak inversion, steers within vlow to vhigh
Nfoldd  steer  steer vdd    vdd pmos_lvt  l=40n nfin=16 ; fold diode, keeps Nbal saturated
Nfoldm  vbp    steer vdd    vdd pmos_lvt  l=40n nfin=16 ; returns the vmid share to vbp, 1:1

* A line starved harder follows its current more closely, so the low coarse
* steps steer a smaller share of the ceiling to hold every band's rail-to-rail
* ratio near 1.36.
Ntail0  tail0  vgate   common vss nmos_lvt  l=40n nfin=1  ; tail segment, coarse0
Nsel0   tail   coarse0 tail0  vss nmos_lvt  l=20n nfin=4  ; segment switch
Ntail1  tail1  vgate   common vss nmos_lvt  l=40n nfin=3  ; tail segment, coarse1
Nsel1   tail   coarse1 tail1  vss nmos_lvt  l=20n nfin=12 ; segment switch
Ntail3  tail3  vgate   common vss nmos_lvt  l=40n nfin=1  ; tail segment, c = 3 alone
Nsel3a  tail   coarse0 tail3a vss nmos_lvt  l=20n nfin=8  ; segment switch, series pair
Nsel3b  tail3a coarse1 tail3  vss nmos_lvt  l=20n nfin=8  ; segment switch, series pair
Nenable common en      vss    vss nmos_lvt  l=20n nfin=64 ; cuts the converter when disabled, 20 mV drop

* ----------------------------------------------------------------------------
* pmos mirror master, switched by the coarse code
* ----------------------------------------------------------------------------
* The master is 24 fins at c = 3 and gains 12 fins with coarse0 low and 36
* with coarse1 low (24, 36, 60, 72 fins), so the starver and pump currents
* fall together, by about 2.3 from c = 3 to c = 0.
Nref    vbp    vbp   vdd    vdd pmos_lvt  l=40n nfin=24 ; master, 1:12 to the pmos starvers at c = 3
Nrefa   vbp    gatea vdd    vdd pmos_lvt  l=40n nfin=12 ; coarse0 segment
Nrefb   vbp    gateb vdd    vdd pmos_lvt  l=40n nfin=36 ; coarse1 segment

* Segment gates join vbp through a transmission gate, which carries no DC
* current, so the switch adds no error to the mirror ratio.
Npassan gatea     coarse0_b vbp vss nmos_lvt  l=20n nfin=2  ; segment gate pass
Npassap gatea     coarse0   vbp vdd pmos_lvt  l=20n nfin=2  ; segment gate pass
Nparka  gatea     coarse0_b vdd vdd pmos_lvt  l=20n nfin=2  ; holds an idle segment off
Npassbn gateb     coarse1_b vbp vss nmos_lvt  l=20n nfin=2  ; segment gate pass
Npassbp gateb     coarse1   vbp vdd pmos_lvt  l=20n nfin=2  ; segment gate pass
Nparkb  gateb     coarse1_b vdd vdd pmos_lvt  l=20n nfin=2  ; holds an idle segment off

Ninv0p  coarse0_b coarse0   vdd vdd pmos_lvt  l=20n nfin=2  ; inverter
Ninv0n  coarse0_b coarse0   vss vss nmos_lvt  l=20n nfin=2  ; inverter
Ninv1p  coarse1_b coarse1   vdd vdd pmos_lvt  l=20n nfin=2  ; inverter
Ninv1n  coarse1_b coarse1   vss vss nmos_lvt  l=20n nfin=2  ; inverter

* ----------------------------------------------------------------------------
* nmos starver bias
* ----------------------------------------------------------------------------
Nmirp   vbn    vbp   vdd    vdd pmos_lvt  l=40n nfin=48 ; twice the master current, halves the vbn lag
Nmirn   vbn    vbn   vss    vss nmos_lvt  l=40n nfin=32 ; master of the nmos starvers, 1:6

* ----------------------------------------------------------------------------
* pump bias
* ----------------------------------------------------------------------------
Npumpp  vcp_n  vbp   vdd    vdd pmos_lvt  l=40n nfin=9  ; Icp at 1/32 of a pmos starver current
Nunitn  vcp_n  vcp_n vss    vss nmos_lvt  l=40n nfin=8  ; pump sink unit, mirrored 1:1
Npumpn  vcp_p  vbn   vss    vss nmos_lvt  l=40n nfin=6  ; Icp at 1/32 of an nmos starver current
Nunitp  vcp_p  vcp_p vdd    vdd pmos_lvt  l=40n nfin=8  ; pump source unit, mirrored 1:1

* ----------------------------------------------------------------------------
* enable
* ----------------------------------------------------------------------------
Nenp    en_b   en    vdd    vdd pmos_lvt  l=20n nfin=2  ; inverter
Nenn    en_b   en    vss    vss nmos_lvt  l=20n nfin=2  ; inverter
Noffp   vbp    en    vdd    vdd pmos_lvt  l=20n nfin=4  ; pulls vbp to vdd when disabled
Noffn   vbn    en_b  vss    vss nmos_lvt  l=20n nfin=4  ; pulls vbn to vss when disabled
Noffcn  vcp_n  en_b  vss    vss nmos_lvt  l=20n nfin=2  ; pump sink bias off
Noffcp  vcp_p  en    vdd    vdd pmos_lvt  l=20n nfin=2  ; pump source bias off

* ----------------------------------------------------------------------------
* bias decoupling
* ----------------------------------------------------------------------------
* Starver drains couple into vbn and vbp on every edge, and these capacitors
* hold the bias still. With the masters' current they set a bias lag of 0.3 to
* 1.2 ns over corners and coarse steps, far above the loop bandwidth.
Cdecn   vbn    vss {250f*cap_scale}
Cdecp   vbp    vdd {250f*cap_scale}

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_vgate     vgate     vss {0.15f*cap_scale*wire_scale}
Cw_common    common    vss {0.15f*cap_scale*wire_scale}
Cw_tail      tail      vss {0.15f*cap_scale*wire_scale}
Cw_steer     steer     vss {0.15f*cap_scale*wire_scale}
Cw_tail0     tail0     vss {0.15f*cap_scale*wire_scale}
Cw_tail1     tail1     vss {0.15f*cap_scale*wire_scale}
Cw_tail3     tail3     vss {0.15f*cap_scale*wire_scale}
Cw_tail3a    tail3a    vss {0.15f*cap_scale*wire_scale}
Cw_en_b      en_b      vss {0.15f*cap_scale*wire_scale}
Cw_gatea     gatea     vss {0.15f*cap_scale*wire_scale}
Cw_gateb     gateb     vss {0.15f*cap_scale*wire_scale}
Cw_coarse0_b coarse0_b vss {0.15f*cap_scale*wire_scale}
Cw_coarse1_b coarse1_b vss {0.15f*cap_scale*wire_scale}
.ends bias_generator

* ----------------------------------------------------------------------------
* bias_generator.sp  Floor current plus steered pair, mirrored to line and pump
* ----------------------------------------------------------------------------
.subckt bias_generator vctrl en vbn vbp vcp_n vcp_p vmid vlow vhigh vdd vss

* ----------------------------------------------------------------------------
* reference ladder
* ----------------------------------------------------------------------------
Rtop   vdd   vhigh {20k*res_scale}
Rupper vhigh vmid  {15k*res_scale}
Rlower vmid  vlow  {15k*res_scale}
Rbot   vlow  vss   {20k*res_scale}

* ----------------------------------------------------------------------------
* control to current
* ----------------------------------------------------------------------------
Nref   vbp   vbp   vdd    vdd pmos_lvt l=40n nfin=12 ; master of the pmos starvers, 1:24
Nfloor vbp   vhigh common vss nmos_lvt l=40n nfin=5  ; floor current
Ntail  tail  vhigh common vss nmos_lvt l=40n nfin=8  ; steered current, ceiling less floor
Nctrl  vbp   vctrl tail   vss nmos_slvt l=40n nfin=4 ; pair centered on vmid
Nbal   vdd   vmid  tail   vss nmos_slvt l=40n nfin=4 ; pair centered on vmid
Nenable common en  vss    vss nmos_lvt l=20n nfin=16 ; cuts the converter when disabled

* ----------------------------------------------------------------------------
* nmos starver bias
* ----------------------------------------------------------------------------
Nmirp  vbn   vbp   vdd    vdd pmos_lvt l=40n nfin=12 ; copies the reference current
Nmirn  vbn   vbn   vss    vss nmos_lvt l=40n nfin=8  ; master of the nmos starvers, 1:24

* ----------------------------------------------------------------------------
* pump bias
* ----------------------------------------------------------------------------
Npumpp vcp_n vbp   vdd    vdd pmos_lvt l=40n nfin=9  ; Icp at 3/4 of the reference current
Nunitn vcp_n vcp_n vss    vss nmos_lvt l=40n nfin=8  ; pump sink unit, mirrored 1:1
Npumpn vcp_p vbn   vss    vss nmos_lvt l=40n nfin=6  ; Icp at 3/4 of the reference current
Nunitp vcp_p vcp_p vdd    vdd pmos_lvt l=40n nfin=8  ; pump source unit, mirrored 1:1

* ----------------------------------------------------------------------------
* enable
* ----------------------------------------------------------------------------
Nenp   en_b  en    vdd    vdd pmos_lvt l=20n nfin=2  ; inverter
Nenn   en_b  en    vss    vss nmos_lvt l=20n nfin=2  ; inverter
Noffp  vbp   en    vdd    vdd pmos_lvt l=20n nfin=4  ; pulls vbp to vdd when disabled
Noffn  vbn   en_b  vss    vss nmos_lvt l=20n nfin=4  ; pulls vbn to vss when disabled
Noffcn vcp_n en_b  vss    vss nmos_lvt l=20n nfin=2  ; pump sink bias off
Noffcp vcp_p en    vdd    vdd pmos_lvt l=20n nfin=2  ; pump source bias off

* ----------------------------------------------------------------------------
* bias decoupling
* ----------------------------------------------------------------------------
* Starver drains couple into vbn and vbp on every edge, and these capacitors
* hold the bias still. Their pole with the diode masters lies near 200 MHz,
* well above the loop bandwidth.
Cdecn  vbn   vss {500f*cap_scale}
Cdecp  vbp   vdd {500f*cap_scale}

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_common common vss {0.15f*cap_scale*wire_scale}
Cw_tail   tail   vss {0.15f*cap_scale*wire_scale}
Cw_en_b   en_b   vss {0.15f*cap_scale*wire_scale}
.ends bias_generator

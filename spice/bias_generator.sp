* ----------------------------------------------------------------------------
* bias_generator.sp  Resistor-referenced steered converter with fine trim
* ----------------------------------------------------------------------------
.subckt bias_generator vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5
+ vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd vss

* ----------------------------------------------------------------------------
* preset ladder
* ----------------------------------------------------------------------------
* A 1 kohm string keeps each level near 250 ohm, so a preset of the loop
* capacitor through the pump's switch settles in a few nanoseconds.
Rtop   vdd   vhigh  {360*res_scale}
Rupper vhigh vqhigh {70*res_scale}
Rinner vqhigh vmid  {70*res_scale}
Rinnel vmid  vqlow  {70*res_scale}
Rlower vqlow vlow   {70*res_scale}
Rbot   vlow  vss    {360*res_scale}

* ----------------------------------------------------------------------------
* supply fraction and fine code
* ----------------------------------------------------------------------------
* Every bit switches its own resistor into kref, to vdd while the bit is low
* and to vss while it is high, the vdd one about a quarter of the vss one.
* The total conductance then falls as the code rises, so the reference
* current goes as (A + code)/(B - code): a step of 0.61% at code 0 rising to
* 0.67% at 63, for the line's weaker response at the top of the range. The
* switches are binary like their resistors, so their on-resistance and
* leakage scale the steps together and leave the code monotonic.
Rkt     vdd   kref  {294.4k*res_scale}
Rkb     kref  vss   {216.5k*res_scale}
Nup0    up0   fine0 vdd vdd pmos_rvt l=20n nfin=1  ; bit 0 to vdd, low
Nup1    up1   fine1 vdd vdd pmos_rvt l=20n nfin=2  ; bit 1 to vdd, low
Nup2    up2   fine2 vdd vdd pmos_rvt l=20n nfin=4  ; bit 2 to vdd, low
Nup3    up3   fine3 vdd vdd pmos_rvt l=20n nfin=8  ; bit 3 to vdd, low
Nup4    up4   fine4 vdd vdd pmos_rvt l=20n nfin=16 ; bit 4 to vdd, low
Nup5    up5   fine5 vdd vdd pmos_rvt l=20n nfin=32 ; bit 5 to vdd, low
Ndn0    dn0   fine0 vss vss nmos_rvt l=20n nfin=1  ; bit 0 to vss, high
Ndn1    dn1   fine1 vss vss nmos_rvt l=20n nfin=2  ; bit 1 to vss, high
Ndn2    dn2   fine2 vss vss nmos_rvt l=20n nfin=4  ; bit 2 to vss, high
Ndn3    dn3   fine3 vss vss nmos_rvt l=20n nfin=8  ; bit 3 to vss, high
Ndn4    dn4   fine4 vss vss nmos_rvt l=20n nfin=16 ; bit 4 to vss, high
Ndn5    dn5   fine5 vss vss nmos_rvt l=20n nfin=32 ; bit 5 to vss, high
Rup0    up0   kref  {19.65meg*res_scale}
Rup1    up1   kref  {9.826meg*res_scale}
Rup2    up2   kref  {4.913meg*res_scale}
Rup3    up3   kref  {2.457meg*res_scale}
Rup4    up4   kref  {1.228meg*res_scale}
Rup5    up5   kref  {614.1k*res_scale}
Rdn0    dn0   kref  {82.54meg*res_scale}
Rdn1    dn1   kref  {41.27meg*res_scale}
Rdn2    dn2   kref  {20.63meg*res_scale}
Rdn3    dn3   kref  {10.32meg*res_scale}
Rdn4    dn4   kref  {5.159meg*res_scale}
Rdn5    dn5   kref  {2.579meg*res_scale}

* The line follows its current less closely on the fast coarse steps, so the
* slower ones dilute kref with equal conductances to vdd and vss: the step
* falls to 0.48% at c = 2 and 0.38% at c = 0 and 1, and the middle stays put.
Nmixap  mixa1 coarse0   vdd   vdd pmos_lvt l=20n nfin=2 ; c = 2 alone, series pair
Nmixaq  mixa2 coarse1_b mixa1 vdd pmos_lvt l=20n nfin=2 ; c = 2 alone, series pair
Nmixan  mixa3 coarse0_b vss   vss nmos_lvt l=20n nfin=2 ; c = 2 alone, series pair
Nmixao  mixa4 coarse1   mixa3 vss nmos_lvt l=20n nfin=2 ; c = 2 alone, series pair
Rmixa2  mixa2 kref  {645.2k*res_scale}
Rmixa4  mixa4 kref  {645.2k*res_scale}

* At c = 1 both devices of each pair are off, and the node between them
* stopped the operating point at -40 C. These ties hold it at its rail then.
Nmixat  mixa1 coarse1   vdd   vdd pmos_lvt l=20n nfin=1 ; tie while coarse1 is low
Nmixau  mixa3 coarse1_b vss   vss nmos_lvt l=20n nfin=1 ; tie while coarse1 is low

Nmixbp  mixb1 coarse1   vdd   vdd pmos_lvt l=20n nfin=4 ; coarse1 low
Nmixbn  mixb2 coarse1_b vss   vss nmos_lvt l=20n nfin=4 ; coarse1 low
Rmixb1  mixb1 kref  {303k*res_scale}
Rmixb2  mixb2 kref  {303k*res_scale}

* kref sees 100 kohm at c = 3 and 60 kohm at c = 0 and 1, so 3.5 pF gives a
* fine step a time constant of 210 to 350 ns. The capacitor is split between
* vdd and vss in the ratio of kref, so ripple reaches kref as it does through
* the resistors.
Ckup    kref  vdd   {1.75p*cap_scale}
Ckdn    kref  vss   {1.75p*cap_scale}

* ----------------------------------------------------------------------------
* reference current
* ----------------------------------------------------------------------------
* The amplifier holds Rref at vdd - kref, so Iref = (vdd - kref)/Rref, and its
* output is the nmos mirror gate of the converter.
Rref    vdd   vres  {9.2k*res_scale}
Npass   vres  vgate vss vss nmos_lvt l=40n nfin=4  ; reference device, 38 uA at tt, master of ceiling and tail
Rampb   vdd   amp_bias {80k*res_scale}
Nampb   amp_bias amp_bias vss vss nmos_lvt l=40n nfin=1 ; amplifier bias diode, 4 uA
Nampt   amp_tail amp_bias vss vss nmos_lvt l=40n nfin=1 ; amplifier tail
Nampk   vgate    kref amp_tail vss nmos_slvt l=40n nfin=4 ; input, fraction side
Nampr   amp_d    vres amp_tail vss nmos_slvt l=40n nfin=4 ; input, resistor side
Nampd   amp_d    amp_d  vdd vdd pmos_lvt l=40n nfin=1 ; load diode
Nampm   vgate    amp_d  vdd vdd pmos_lvt l=40n nfin=1 ; load mirror
Ccomp   vgate    vss {30f*cap_scale} ; dominant pole of the reference loop

* ----------------------------------------------------------------------------
* control to current
* ----------------------------------------------------------------------------
* The vmid side of the pair is folded through a pmos mirror and subtracted
* from a fixed ceiling. A pair output drained straight into vbp sat in triode
* above vmid and steered only 60% of its tail by vhigh.
Nceil   vbp    vgate vss    vss nmos_lvt  l=40n nfin=22 ; ceiling current
Ntail   tail   vgate vss    vss nmos_lvt  l=40n nfin=8  ; steered current, ceiling less floor
Nctrl   vdd    vctrl tail   vss nmos_slvt l=20n nfin=32 ; pair near weak inversion, steers within vlow to vhigh
Nbal    steer  vmid  tail   vss nmos_slvt l=20n nfin=32 ; pair near weak inversion, steers within vlow to vhigh
Nfoldd  steer  steer vdd    vdd pmos_lvt  l=40n nfin=16 ; fold diode, keeps Nbal saturated
Nfoldm  vbp    steer vdd    vdd pmos_lvt  l=40n nfin=16 ; returns the vmid share to vbp, 1:1

* A line starved harder follows its current more closely, so the low coarse
* steps steer a smaller share of the ceiling to hold every band's rail-to-rail
* ratio near 1.36.
Ntail0  tail0  vgate   vss    vss nmos_lvt  l=40n nfin=1  ; tail segment, coarse0
Nsel0   tail   coarse0 tail0  vss nmos_lvt  l=20n nfin=4  ; segment switch
Ntail1  tail1  vgate   vss    vss nmos_lvt  l=40n nfin=3  ; tail segment, coarse1
Nsel1   tail   coarse1 tail1  vss nmos_lvt  l=20n nfin=12 ; segment switch
Ntail3  tail3  vgate   vss    vss nmos_lvt  l=80n nfin=1  ; tail segment, c = 3 alone, long for a share below 0.37
Nsel3a  tail   coarse0 tail3a vss nmos_lvt  l=20n nfin=8  ; segment switch, series pair
Nsel3b  tail3a coarse1 tail3  vss nmos_lvt  l=20n nfin=8  ; segment switch, series pair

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
Nenp    en_b   en    vdd    vdd pmos_lvt l=20n nfin=2 ; inverter
Nenn    en_b   en    vss    vss nmos_lvt l=20n nfin=2 ; inverter
Noffg   vgate  en_b  vss    vss nmos_lvt l=20n nfin=2 ; ceiling and tail off
Noffp   vbp    en    vdd    vdd pmos_lvt l=20n nfin=4 ; pulls vbp to vdd when disabled
Noffn   vbn    en_b  vss    vss nmos_lvt l=20n nfin=4 ; pulls vbn to vss when disabled
Noffcn  vcp_n  en_b  vss    vss nmos_lvt l=20n nfin=2 ; pump sink bias off
Noffcp  vcp_p  en    vdd    vdd pmos_lvt l=20n nfin=2 ; pump source bias off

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
Cw_up0       up0       vss {0.15f*cap_scale*wire_scale}
Cw_up1       up1       vss {0.15f*cap_scale*wire_scale}
Cw_up2       up2       vss {0.15f*cap_scale*wire_scale}
Cw_up3       up3       vss {0.15f*cap_scale*wire_scale}
Cw_up4       up4       vss {0.15f*cap_scale*wire_scale}
Cw_up5       up5       vss {0.15f*cap_scale*wire_scale}
Cw_dn0       dn0       vss {0.15f*cap_scale*wire_scale}
Cw_dn1       dn1       vss {0.15f*cap_scale*wire_scale}
Cw_dn2       dn2       vss {0.15f*cap_scale*wire_scale}
Cw_dn3       dn3       vss {0.15f*cap_scale*wire_scale}
Cw_dn4       dn4       vss {0.15f*cap_scale*wire_scale}
Cw_dn5       dn5       vss {0.15f*cap_scale*wire_scale}
Cw_mixa1     mixa1     vss {0.15f*cap_scale*wire_scale}
Cw_mixa2     mixa2     vss {0.15f*cap_scale*wire_scale}
Cw_mixa3     mixa3     vss {0.15f*cap_scale*wire_scale}
Cw_mixa4     mixa4     vss {0.15f*cap_scale*wire_scale}
Cw_mixb1     mixb1     vss {0.15f*cap_scale*wire_scale}
Cw_mixb2     mixb2     vss {0.15f*cap_scale*wire_scale}
Cw_kref      kref      vss {0.15f*cap_scale*wire_scale}
Cw_vres      vres      vss {0.15f*cap_scale*wire_scale}
Cw_amp_bias  amp_bias  vss {0.15f*cap_scale*wire_scale}
Cw_amp_tail  amp_tail  vss {0.15f*cap_scale*wire_scale}
Cw_amp_d     amp_d     vss {0.15f*cap_scale*wire_scale}
.ends bias_generator

* ----------------------------------------------------------------------------
* phase_detector.sp  Tri-state PFD, reset delay, pulse limit, samplers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------
.subckt phase_detector_inv a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt l=20n nfin={nfin_p} ; logic
Nn y a vss vss nmos_lvt l=20n nfin={nfin_n} ; logic
.ends phase_detector_inv

.subckt phase_detector_nand a b y vdd vss nfin_n=2 nfin_p=1
Npa y   a vdd vdd pmos_lvt l=20n nfin={nfin_p} ; logic
Npb y   b vdd vdd pmos_lvt l=20n nfin={nfin_p} ; logic
Nna y   a mid vss nmos_lvt l=20n nfin={nfin_n} ; series pair, doubled
Nnb mid b vss vss nmos_lvt l=20n nfin={nfin_n} ; series pair, doubled
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_nand

* ----------------------------------------------------------------------------
* flip-flop with data tied high and active-high reset
* ----------------------------------------------------------------------------
.subckt phase_detector_flop clk rst rstb holdb q vdd vss

* arm node, charged while the clock is low
Nac  armp  clk  vdd  vdd pmos_lvt l=20n nfin=2 ; arms within half a period
Nar  arm   rst  armp vdd pmos_lvt l=20n nfin=2 ; blocks arming in reset
Nad  arm   rst  vss  vss nmos_lvt l=20n nfin=2 ; clears against the keeper
Nai  armb  arm  vdd  vdd pmos_lvt l=20n nfin=1 ; keeper forward
Nan  armb  arm  vss  vss nmos_lvt l=20n nfin=1 ; keeper forward
Nkp  arm   armb vdd  vdd pmos_lvt l=40n nfin=1 ; weak keeper
Nkn  arm   armb vss  vss nmos_lvt l=40n nfin=1 ; weak keeper

* set node, pulled low by the clock edge when armed
Nsa  set   arm  setm vss nmos_lvt l=20n nfin=3 ; fast set
Nsc  setm  clk  vss  vss nmos_lvt l=20n nfin=3 ; fast set
Nsr  set   rstb  vdd vdd pmos_lvt l=20n nfin=2 ; reset against the keeper
Nsh  set   holdb vdd vdd pmos_lvt l=20n nfin=1 ; held reset
Nqp  q     set  vdd  vdd pmos_lvt l=20n nfin=3 ; drives reset and outputs
Nqn  q     set  vss  vss nmos_lvt l=20n nfin=2 ; drives reset and outputs
Nhp  set   q    vdd  vdd pmos_lvt l=40n nfin=1 ; weak keeper
Nhn  set   q    vss  vss nmos_lvt l=40n nfin=1 ; weak keeper

Cw_armp armp vss {0.15f*cap_scale*wire_scale}
Cw_arm  arm  vss {0.15f*cap_scale*wire_scale}
Cw_armb armb vss {0.15f*cap_scale*wire_scale}
Cw_set  set  vss {0.15f*cap_scale*wire_scale}
Cw_setm setm vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_flop

* ----------------------------------------------------------------------------
* static master-slave sampler, rising edge, clear to zero
* ----------------------------------------------------------------------------
.subckt phase_detector_sampler d clk clr clrb q vdd vss
Nkp   clkb clk  vdd  vdd pmos_lvt l=20n nfin=1 ; local clock inverse
Nkn   clkb clk  vss  vss nmos_lvt l=20n nfin=1 ; local clock inverse

* master, open while the clock is low
Nmtn  m    clkb d    vss nmos_lvt l=20n nfin=1 ; input gate
Nmtp  m    clk  d    vdd pmos_lvt l=20n nfin=1 ; input gate
Nmp1  mb   m    vdd  vdd pmos_lvt l=20n nfin=1 ; nand with clear
Nmp2  mb   clrb vdd  vdd pmos_lvt l=20n nfin=1 ; nand with clear
Nmn1  mb   m    mn   vss nmos_lvt l=20n nfin=2 ; nand with clear
Nmn2  mn   clrb vss  vss nmos_lvt l=20n nfin=2 ; nand with clear
Nmf1  mfp  mb   vdd  vdd pmos_lvt l=20n nfin=1 ; hold while clock high
Nmf2  m    clkb mfp  vdd pmos_lvt l=20n nfin=1 ; hold while clock high
Nmf3  m    clk  mfn  vss nmos_lvt l=20n nfin=1 ; hold while clock high
Nmf4  mfn  mb   vss  vss nmos_lvt l=20n nfin=1 ; hold while clock high

* slave, open while the clock is high
Nstn  s    clk  mb   vss nmos_lvt l=20n nfin=1 ; transfer gate
Nstp  s    clkb mb   vdd pmos_lvt l=20n nfin=1 ; transfer gate
Nsp1  qp   s    vdd  vdd pmos_lvt l=20n nfin=2 ; nor with clear
Nsp2  q    clr  qp   vdd pmos_lvt l=20n nfin=2 ; nor with clear
Nsn1  q    s    vss  vss nmos_lvt l=20n nfin=1 ; nor with clear
Nsn2  q    clr  vss  vss nmos_lvt l=20n nfin=1 ; nor with clear
Nsf1  sfp  q    vdd  vdd pmos_lvt l=20n nfin=1 ; hold while clock low
Nsf2  s    clk  sfp  vdd pmos_lvt l=20n nfin=1 ; hold while clock low
Nsf3  s    clkb sfn  vss nmos_lvt l=20n nfin=1 ; hold while clock low
Nsf4  sfn  q    vss  vss nmos_lvt l=20n nfin=1 ; hold while clock low

Cw_clkb clkb vss {0.15f*cap_scale*wire_scale}
Cw_m    m    vss {0.15f*cap_scale*wire_scale}
Cw_mb   mb   vss {0.15f*cap_scale*wire_scale}
Cw_mn   mn   vss {0.15f*cap_scale*wire_scale}
Cw_mfp  mfp  vss {0.15f*cap_scale*wire_scale}
Cw_mfn  mfn  vss {0.15f*cap_scale*wire_scale}
Cw_s    s    vss {0.15f*cap_scale*wire_scale}
Cw_qp   qp   vss {0.15f*cap_scale*wire_scale}
Cw_sfp  sfp  vss {0.15f*cap_scale*wire_scale}
Cw_sfn  sfn  vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_sampler

* ----------------------------------------------------------------------------
* pulse limit, inverse of the input about 100 ps late
* ----------------------------------------------------------------------------
.subckt phase_detector_limit a y vdd vss
x1 a  d1 vdd vss phase_detector_inv
x2 d1 d2 vdd vss phase_detector_inv
x3 d2 d3 vdd vss phase_detector_inv
x4 d3 d4 vdd vss phase_detector_inv
x5 d4 y  vdd vss phase_detector_inv

* stage loads
Cd1   d1 vss {1.2f*cap_scale}
Cd2   d2 vss {1.2f*cap_scale}
Cd3   d3 vss {1.2f*cap_scale}
Cd4   d4 vss {1.2f*cap_scale}
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_limit

* ----------------------------------------------------------------------------
* detector
* ----------------------------------------------------------------------------
.subckt phase_detector ref_pd fb_pd pd_reset_n up upb dn dnb late window vdd vss

* flip-flops
xflopu ref_pd rst rstb pd_reset_n qu vdd vss phase_detector_flop
xflopd fb_pd  rst rstb pd_reset_n qd vdd vss phase_detector_flop

* reset path with its delay cell
* The arm nodes are cleared from the undelayed product so that the set
* stacks are already off when the delayed reset reaches the output stages.
xboth  qu     qd         both   vdd vss phase_detector_nand
xrd1   both   both1             vdd vss phase_detector_inv
xrd2   both1  rstb              vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xrst   both   pd_reset_n rst    vdd vss phase_detector_nand nfin_n=2 nfin_p=2

* pump outputs cut off 100 ps after they rise
xlimu  qu     limu              vdd vss phase_detector_limit
xlimd  qd     limd              vdd vss phase_detector_limit
xgateu qu     limu       pumpu  vdd vss phase_detector_nand nfin_n=3 nfin_p=2
xgated qd     limd       pumpd  vdd vss phase_detector_nand nfin_n=3 nfin_p=2
xup    pumpu  up                vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xdn    pumpd  dn                vdd vss phase_detector_inv nfin_n=2 nfin_p=2

* the complements pass an open transfer gate to match the inverter delay
Nubn   upb    vdd  pumpu vss nmos_lvt l=20n nfin=1 ; matches output inverter
Nubp   upb    vss  pumpu vdd pmos_lvt l=20n nfin=1 ; matches output inverter
Ndbn   dnb    vdd  pumpd vss nmos_lvt l=20n nfin=1 ; matches output inverter
Ndbp   dnb    vss  pumpd vdd pmos_lvt l=20n nfin=1 ; matches output inverter

* sampler clear
xclr   pd_reset_n clr           vdd vss phase_detector_inv

* sign sampler, dn clocks up
* The clock path is two inverters longer than the data path and the data
* node carries 0.1 fF. Together they cancel the sampler setup time, which
* would otherwise read late = 0 up to about 9 ps of ref_pd lead.
xsgd1  qu     sgd1              vdd vss phase_detector_inv
xsgd2  sgd1   sgd               vdd vss phase_detector_inv
Csgd   sgd    vss  {0.1f*cap_scale}
xsgc1  qd     sgc1              vdd vss phase_detector_inv
xsgc2  sgc1   sgc2              vdd vss phase_detector_inv
xsgc3  sgc2   sgc3              vdd vss phase_detector_inv
xsgc4  sgc3   sgc               vdd vss phase_detector_inv
xsign  sgd    sgc  clr pd_reset_n late vdd vss phase_detector_sampler

* window samplers, each sees the other edge delayed by the window
* One loaded inverter plus the sampler setup time make the 16 ps window.
* Each sampler reads one (inside) while its own edge comes first.
xwau   qu     waub              vdd vss phase_detector_inv
xwad   qd     wadb              vdd vss phase_detector_inv
Cwau   waub   vss  {0.1f*cap_scale}
Cwad   wadb   vss  {0.1f*cap_scale}
xwinu  waub   qd   clr pd_reset_n inu  vdd vss phase_detector_sampler
xwind  wadb   qu   clr pd_reset_n ind  vdd vss phase_detector_sampler
xwin1  inu    ind        winb   vdd vss phase_detector_nand
xwin2  winb   window            vdd vss phase_detector_inv

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_qu    qu    vss {0.15f*cap_scale*wire_scale}
Cw_qd    qd    vss {0.15f*cap_scale*wire_scale}
Cw_rst   rst   vss {0.15f*cap_scale*wire_scale}
Cw_rstb  rstb  vss {0.15f*cap_scale*wire_scale}
Cw_both  both  vss {0.15f*cap_scale*wire_scale}
Cw_both1 both1 vss {0.15f*cap_scale*wire_scale}
Cw_limu  limu  vss {0.15f*cap_scale*wire_scale}
Cw_limd  limd  vss {0.15f*cap_scale*wire_scale}
Cw_pumpu pumpu vss {0.15f*cap_scale*wire_scale}
Cw_pumpd pumpd vss {0.15f*cap_scale*wire_scale}
Cw_clr   clr   vss {0.15f*cap_scale*wire_scale}
Cw_sgd1  sgd1  vss {0.15f*cap_scale*wire_scale}
Cw_sgd   sgd   vss {0.15f*cap_scale*wire_scale}
Cw_sgc1  sgc1  vss {0.15f*cap_scale*wire_scale}
Cw_sgc2  sgc2  vss {0.15f*cap_scale*wire_scale}
Cw_sgc3  sgc3  vss {0.15f*cap_scale*wire_scale}
Cw_sgc   sgc   vss {0.15f*cap_scale*wire_scale}
Cw_waub  waub  vss {0.15f*cap_scale*wire_scale}
Cw_wadb  wadb  vss {0.15f*cap_scale*wire_scale}
Cw_inu   inu   vss {0.15f*cap_scale*wire_scale}
Cw_ind   ind   vss {0.15f*cap_scale*wire_scale}
Cw_winb  winb  vss {0.15f*cap_scale*wire_scale}
.ends phase_detector

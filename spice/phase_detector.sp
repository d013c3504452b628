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

* The limit input ramps slowly, so its pull-up is widened to switch the
* output near the middle of that ramp.
.subckt phase_detector_pump_gate a limit y vdd vss
Npa y   a     vdd vdd pmos_lvt l=20n nfin=6 ; times the pulse end, wide for matching
Npl y   limit vdd vdd pmos_lvt l=20n nfin=6 ; early pull-up on the slow limit ramp
Nna y   a     mid vss nmos_lvt l=20n nfin=6 ; times the pulse start, wide for matching
Nnl mid limit vss vss nmos_lvt l=20n nfin=3 ; series pair, tripled
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_pump_gate

* ----------------------------------------------------------------------------
* flip-flop with data tied high and active-high reset
* ----------------------------------------------------------------------------
.subckt phase_detector_flop clk rst rstb holdb q set vdd vss

* arm node, charged while the clock is low
Nac  armp  clk  vdd  vdd pmos_lvt l=20n nfin=2 ; arms within half a period
Nar  arm   rst  armp vdd pmos_lvt l=20n nfin=2 ; blocks arming in reset
Nad  arm   rst  vss  vss nmos_lvt l=20n nfin=4 ; clears the wider set gate in time
Nai  armb  arm  vdd  vdd pmos_lvt l=20n nfin=1 ; keeper forward
Nan  armb  arm  vss  vss nmos_lvt l=20n nfin=1 ; keeper forward
Nkp  arm   armb vdd  vdd pmos_lvt l=40n nfin=1 ; weak keeper
Nkn  arm   armb vss  vss nmos_lvt l=40n nfin=1 ; weak keeper

* set node, pulled low by the clock edge when armed
Nsa  set   arm  setm vss nmos_lvt l=20n nfin=8 ; fast set, wide for matching
Nsc  setm  clk  vss  vss nmos_lvt l=20n nfin=8 ; fast set, wide for matching
Nsr  set   rstb  vdd vdd pmos_lvt l=20n nfin=8 ; reset edge, wide for matching
Nsh  set   holdb vdd vdd pmos_lvt l=20n nfin=1 ; held reset
Nqp  q     set  vdd  vdd pmos_lvt l=20n nfin=8 ; both edges timed, wide for matching
Nqn  q     set  vss  vss nmos_lvt l=20n nfin=8 ; both edges timed, wide for matching
Nhp  set   q    vdd  vdd pmos_lvt l=80n nfin=1 ; weak keeper, long so it barely fights
Nhn  set   q    vss  vss nmos_lvt l=80n nfin=1 ; weak keeper, long so it barely fights

Cw_armp armp vss {0.15f*cap_scale*wire_scale}
Cw_arm  arm  vss {0.15f*cap_scale*wire_scale}
Cw_armb armb vss {0.15f*cap_scale*wire_scale}
Cw_setm setm vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_flop

* ----------------------------------------------------------------------------
* static master-slave sampler, rising edge, clear to zero
* ----------------------------------------------------------------------------
* unit and pair set the fin counts, so that the window samplers can be
* four times the sign sampler, which halves their setup-time sigma.
.subckt phase_detector_sampler d clk clr clrb q vdd vss unit=1 pair=2
Nkp   clkb clk  vdd  vdd pmos_lvt l=20n nfin={unit} ; local clock inverse
Nkn   clkb clk  vss  vss nmos_lvt l=20n nfin={unit} ; local clock inverse

* master, open while the clock is low
Nmtn  m    clkb d    vss nmos_lvt l=20n nfin={unit} ; input gate
Nmtp  m    clk  d    vdd pmos_lvt l=20n nfin={unit} ; input gate
Nmp1  mb   m    vdd  vdd pmos_lvt l=20n nfin={unit} ; nand with clear
Nmp2  mb   clrb vdd  vdd pmos_lvt l=20n nfin={unit} ; nand with clear
Nmn1  mb   m    mn   vss nmos_lvt l=20n nfin={pair} ; nand with clear
Nmn2  mn   clrb vss  vss nmos_lvt l=20n nfin={pair} ; nand with clear
Nmf1  mfp  mb   vdd  vdd pmos_lvt l=20n nfin={unit} ; hold while clock high
Nmf2  m    clkb mfp  vdd pmos_lvt l=20n nfin={unit} ; hold while clock high
Nmf3  m    clk  mfn  vss nmos_lvt l=20n nfin={unit} ; hold while clock high
Nmf4  mfn  mb   vss  vss nmos_lvt l=20n nfin={unit} ; hold while clock high

* slave, open while the clock is high
Nstn  s    clk  mb   vss nmos_lvt l=20n nfin={unit} ; transfer gate
Nstp  s    clkb mb   vdd pmos_lvt l=20n nfin={unit} ; transfer gate
Nsp1  qp   s    vdd  vdd pmos_lvt l=20n nfin={pair} ; nor with clear
Nsp2  q    clr  qp   vdd pmos_lvt l=20n nfin={pair} ; nor with clear
Nsn1  q    s    vss  vss nmos_lvt l=20n nfin={unit} ; nor with clear
Nsn2  q    clr  vss  vss nmos_lvt l=20n nfin={unit} ; nor with clear
Nsf1  sfp  q    vdd  vdd pmos_lvt l=20n nfin={unit} ; hold while clock low
Nsf2  s    clk  sfp  vdd pmos_lvt l=20n nfin={unit} ; hold while clock low
Nsf3  s    clkb sfn  vss nmos_lvt l=20n nfin={unit} ; hold while clock low
Nsf4  sfn  q    vss  vss nmos_lvt l=20n nfin={unit} ; hold while clock low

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
* pulse limit, inverse of the input one delay cell late
* ----------------------------------------------------------------------------
* The copy of a line cell is biased and banded like the line, so its delay
* stays near T/8 at every corner, code and frequency. It starts from the
* flip-flop's set node, one gate ahead of q, and its slow output drives the
* pump gate without a buffer, which together cancel the two driver delays.
.subckt phase_detector_limit setb y vbn vbp band0 band1 band2 band3 vdd vss
xdrive1 setb  drive            vdd vss phase_detector_inv nfin_n=4 nfin_p=6
xdrive2 drive cell_in          vdd vss phase_detector_inv nfin_n=16 nfin_p=24
xcell   cell_in y tap vbn vbp band0 band1 band2 band3 vdd vss delay_cell

Cw_drive   drive   vss {0.15f*cap_scale*wire_scale}
Cw_cell_in cell_in vss {0.15f*cap_scale*wire_scale}
Cw_tap     tap     vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_limit

* ----------------------------------------------------------------------------
* window delay, one starved stage at 1/4 of a cell's current
* ----------------------------------------------------------------------------
* The node is scaled from a cell node, starver and switch at 1/4 and fixed
* and band capacitors near 1/16, so its delay follows T. The node rests low
* and only the starved rise is timed.
.subckt phase_detector_window_delay a y vbp band0 band1 band2 band3 vdd vss
Nst   rail  vbp   vdd  vdd pmos_lvt l=40n nfin=72 ; starver, 1/4 of a cell starver, 2.4 mV sigma
Nsw   slow  a     rail vdd pmos_lvt l=20n nfin=48 ; switch, 1/4 of the cell switch
Nrs   slow  a     vss  vss nmos_lvt l=20n nfin=4  ; unstarved return between comparisons

Cfix  slow  vss   {4.7f*cap_scale}

* band capacitors
* Idle bottom plates leak to vss through their switches, and the rising node
* lifts them without forward-biasing a junction, so no keepers are needed.
Cb0   slow  bot0  {0.8f*cap_scale}
Cb1   slow  bot1  {1.6f*cap_scale}
Cb2   slow  bot2  {3.2f*cap_scale}
Cb3   slow  bot3  {6.4f*cap_scale}
Nsb0  bot0  band0 vss  vss nmos_lvt l=20n nfin=5  ; switch RC near 2 ps
Nsb1  bot1  band1 vss  vss nmos_lvt l=20n nfin=8  ; switch RC near 2 ps
Nsb2  bot2  band2 vss  vss nmos_lvt l=20n nfin=16 ; switch RC near 2 ps
Nsb3  bot3  band3 vss  vss nmos_lvt l=20n nfin=29 ; switch RC near 2 ps

* restore at 4 fins a side, 10 mV of threshold sigma on the slow ramp
xrestore slow y vdd vss phase_detector_inv nfin_n=4 nfin_p=4

Cw_rail rail vss {0.15f*cap_scale*wire_scale}
Cw_slow slow vss {0.15f*cap_scale*wire_scale}
Cw_bot0 bot0 vss {0.15f*cap_scale*wire_scale}
Cw_bot1 bot1 vss {0.15f*cap_scale*wire_scale}
Cw_bot2 bot2 vss {0.15f*cap_scale*wire_scale}
Cw_bot3 bot3 vss {0.15f*cap_scale*wire_scale}
.ends phase_detector_window_delay

* ----------------------------------------------------------------------------
* detector
* ----------------------------------------------------------------------------
.subckt phase_detector ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3 up upb dn dnb late window vdd vss

* flip-flops
xflopu ref_pd rst rstb pd_reset_n qu setu vdd vss phase_detector_flop
xflopd fb_pd  rst rstb pd_reset_n qd setd vdd vss phase_detector_flop

* reset path with its delay cell
* The arm nodes are cleared from the undelayed product so that the set
* stacks are already off when the delayed reset reaches the output stages.
xboth  qu     qd         both   vdd vss phase_detector_nand
xrd1   both   both1             vdd vss phase_detector_inv
xrd2   both1  rstb              vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xrst   both   pd_reset_n rst    vdd vss phase_detector_nand nfin_n=2 nfin_p=2

* pump outputs cut off one cell delay after they rise
xlimu  setu   limu   vbn vbp band0 band1 band2 band3 vdd vss phase_detector_limit
xlimd  setd   limd   vbn vbp band0 band1 band2 band3 vdd vss phase_detector_limit
xgateu qu     limu       pumpu  vdd vss phase_detector_pump_gate
xgated qd     limd       pumpd  vdd vss phase_detector_pump_gate
* output inverters time both pump edges, so they are wide for matching
xup    pumpu  up                vdd vss phase_detector_inv nfin_n=6 nfin_p=6
xdn    pumpd  dn                vdd vss phase_detector_inv nfin_n=6 nfin_p=6

* the complements pass an open transfer gate to match the inverter delay
Nubn   upb    vdd  pumpu vss nmos_lvt l=20n nfin=3 ; matches output inverter
Nubp   upb    vss  pumpu vdd pmos_lvt l=20n nfin=3 ; matches output inverter
Ndbn   dnb    vdd  pumpd vss nmos_lvt l=20n nfin=3 ; matches output inverter
Ndbp   dnb    vss  pumpd vdd pmos_lvt l=20n nfin=3 ; matches output inverter

* sampler clear
xclr   pd_reset_n clr           vdd vss phase_detector_inv

* sign sampler, dn clocks up
* The data path follows the clock chain gate for gate and carries the same
* wire loads, so the two delays track at every corner. Its three inner
* stages are widened on the edges that carry a rising qu, so that the data
* leads the clock by the master's setup time and late flips within 1 ps of
* zero at tt, ss and ff (sign_sampler_tb, schematic). With equal stages it
* lay at +4.5 to +8.5 ps.
* The clock is high only while qd is, and the reset ends that pulse about
* 40 ps after qd rises at ss. The sampler takes the window samplers' sizes:
* with one-fin devices late read 1 with the data rising up to 9 ps after
* the clock, and with fb_pd up to 8.5 ps early at ss.
xsgd1  qu     sgd1              vdd vss phase_detector_inv                   ; one fin, light load on qu
xsgd2  sgd1   sgd2              vdd vss phase_detector_inv nfin_n=1 nfin_p=3 ; fast rise, leads xsgc2
xsgd3  sgd2   sgd3              vdd vss phase_detector_inv nfin_n=4 nfin_p=1 ; fast fall, leads xsgc3
xsgd4  sgd3   sgd               vdd vss phase_detector_inv nfin_n=1 nfin_p=6 ; fast rise into the master, leads xsgc4
xsgc1  qd     sgc1              vdd vss phase_detector_inv                   ; one fin, light load on qd
xsgc2  sgc1   sgc2              vdd vss phase_detector_inv                   ; delay
xsgc3  sgc2   sgc3              vdd vss phase_detector_inv nfin_n=2 nfin_p=1 ; fast fall for the clock rise
xsgc4  sgc3   sgc               vdd vss phase_detector_inv nfin_n=1 nfin_p=3 ; fast clock rise, slow fall stretches the pulse
xsign  sgd    sgc  clr pd_reset_n late vdd vss phase_detector_sampler unit=4 pair=8 ; window samplers' sizes: the master closes at the clock's rise

* window samplers, each sees the other edge delayed by the window
* Each sampler reads one (inside) while its own edge comes first, or the
* other edge leads by less than the starved window delay. The data paths
* and clock chains hold about the same gate delay, so that it cancels at
* every corner, and every gate is widened for matching.

* data paths, tapered from q into the 52-fin stage input
xwau1  qu     wau1              vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xwau2  wau1   wau2              vdd vss phase_detector_inv nfin_n=3 nfin_p=3
xwau   wau2   waua              vdd vss phase_detector_inv nfin_n=8 nfin_p=8
xwad1  qd     wad1              vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xwad2  wad1   wad2              vdd vss phase_detector_inv nfin_n=3 nfin_p=3
xwad   wad2   wada              vdd vss phase_detector_inv nfin_n=8 nfin_p=8
xwdu   waua   waub   vbp band0 band1 band2 band3 vdd vss phase_detector_window_delay
xwdd   wada   wadb   vbp band0 band1 band2 band3 vdd vss phase_detector_window_delay

* clock chains, tapered into the samplers
xwcu1  qd     wcu1              vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xwcu2  wcu1   wcu2              vdd vss phase_detector_inv nfin_n=3 nfin_p=3
xwcu3  wcu2   wcu3              vdd vss phase_detector_inv nfin_n=3 nfin_p=3
xwcu4  wcu3   wcu4              vdd vss phase_detector_inv nfin_n=4 nfin_p=4
xwcu5  wcu4   wcu5              vdd vss phase_detector_inv nfin_n=4 nfin_p=4
xwcu6  wcu5   wcu               vdd vss phase_detector_inv nfin_n=4 nfin_p=4
xwcd1  qu     wcd1              vdd vss phase_detector_inv nfin_n=2 nfin_p=2
xwcd2  wcd1   wcd2              vdd vss phase_detector_inv nfin_n=3 nfin_p=3
xwcd3  wcd2   wcd3              vdd vss phase_detector_inv nfin_n=3 nfin_p=3
xwcd4  wcd3   wcd4              vdd vss phase_detector_inv nfin_n=4 nfin_p=4
xwcd5  wcd4   wcd5              vdd vss phase_detector_inv nfin_n=4 nfin_p=4
xwcd6  wcd5   wcd               vdd vss phase_detector_inv nfin_n=4 nfin_p=4
xwinu  waub   wcu  clr pd_reset_n inu  vdd vss phase_detector_sampler unit=4 pair=8
xwind  wadb   wcd  clr pd_reset_n ind  vdd vss phase_detector_sampler unit=4 pair=8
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
Cw_sgd2  sgd2  vss {0.15f*cap_scale*wire_scale}
Cw_sgd3  sgd3  vss {0.15f*cap_scale*wire_scale}
Cw_sgd   sgd   vss {0.15f*cap_scale*wire_scale}
Cw_sgc1  sgc1  vss {0.15f*cap_scale*wire_scale}
Cw_sgc2  sgc2  vss {0.15f*cap_scale*wire_scale}
Cw_sgc3  sgc3  vss {0.15f*cap_scale*wire_scale}
Cw_sgc   sgc   vss {0.15f*cap_scale*wire_scale}
Cw_wau1  wau1  vss {0.15f*cap_scale*wire_scale}
Cw_wau2  wau2  vss {0.15f*cap_scale*wire_scale}
Cw_waua  waua  vss {0.15f*cap_scale*wire_scale}
Cw_wad1  wad1  vss {0.15f*cap_scale*wire_scale}
Cw_wad2  wad2  vss {0.15f*cap_scale*wire_scale}
Cw_wada  wada  vss {0.15f*cap_scale*wire_scale}
Cw_waub  waub  vss {0.15f*cap_scale*wire_scale}
Cw_wadb  wadb  vss {0.15f*cap_scale*wire_scale}
Cw_setu  setu  vss {0.15f*cap_scale*wire_scale}
Cw_setd  setd  vss {0.15f*cap_scale*wire_scale}
Cw_wcu1  wcu1  vss {0.15f*cap_scale*wire_scale}
Cw_wcu2  wcu2  vss {0.15f*cap_scale*wire_scale}
Cw_wcu3  wcu3  vss {0.15f*cap_scale*wire_scale}
Cw_wcu4  wcu4  vss {0.15f*cap_scale*wire_scale}
Cw_wcu5  wcu5  vss {0.15f*cap_scale*wire_scale}
Cw_wcu   wcu   vss {0.15f*cap_scale*wire_scale}
Cw_wcd1  wcd1  vss {0.15f*cap_scale*wire_scale}
Cw_wcd2  wcd2  vss {0.15f*cap_scale*wire_scale}
Cw_wcd3  wcd3  vss {0.15f*cap_scale*wire_scale}
Cw_wcd4  wcd4  vss {0.15f*cap_scale*wire_scale}
Cw_wcd5  wcd5  vss {0.15f*cap_scale*wire_scale}
Cw_wcd   wcd   vss {0.15f*cap_scale*wire_scale}
Cw_inu   inu   vss {0.15f*cap_scale*wire_scale}
Cw_ind   ind   vss {0.15f*cap_scale*wire_scale}
Cw_winb  winb  vss {0.15f*cap_scale*wire_scale}
.ends phase_detector

* ----------------------------------------------------------------------------
* first_edge_canceller.sp  Falling-edge flip-flops gating line and detector
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------
.subckt first_edge_canceller_inv a y vdd vss nfin_n=1 nfin_p=1
Np y a vdd vdd pmos_lvt l=20n nfin={nfin_p} ; logic
Nn y a vss vss nmos_lvt l=20n nfin={nfin_n} ; logic
.ends first_edge_canceller_inv

.subckt first_edge_canceller_nand a b y vdd vss nfin_n=3
Npa y   a vdd vdd pmos_lvt l=20n nfin=2       ; logic
Npb y   b vdd vdd pmos_lvt l=20n nfin=2       ; logic
Nna y   a mid vss nmos_lvt l=20n nfin={nfin_n} ; series pair, widened
Nnb mid b vss vss nmos_lvt l=20n nfin={nfin_n} ; series pair, widened
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
.ends first_edge_canceller_nand

.subckt first_edge_canceller_nor a b y vdd vss
Npa mid a vdd vdd pmos_lvt l=20n nfin=2 ; series pair, widened
Npb y   b mid vdd pmos_lvt l=20n nfin=2 ; series pair, widened
Nna y   a vss vss nmos_lvt l=20n nfin=1 ; logic
Nnb y   b vss vss nmos_lvt l=20n nfin=1 ; logic
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
.ends first_edge_canceller_nor

* ----------------------------------------------------------------------------
* flip-flop with data tied high and asynchronous clear
* ----------------------------------------------------------------------------
.subckt first_edge_canceller_flop clk clear clear_n q vdd vss

* arm node, charged while the clock is low
Nac  armp  clk     vdd  vdd pmos_lvt l=20n nfin=2 ; arms within half a period
Nar  arm   clear   armp vdd pmos_lvt l=20n nfin=2 ; blocks arming when cleared
Nad  arm   clear   vss  vss nmos_lvt l=20n nfin=2 ; clears against the keeper
Nai  armb  arm     vdd  vdd pmos_lvt l=20n nfin=1 ; keeper forward
Nan  armb  arm     vss  vss nmos_lvt l=20n nfin=1 ; keeper forward
Nkp  arm   armb    vdd  vdd pmos_lvt l=40n nfin=1 ; weak keeper
Nkn  arm   armb    vss  vss nmos_lvt l=40n nfin=1 ; weak keeper

* set node, pulled low by the clock edge when armed
Nsa  set   arm     setm vss nmos_lvt l=20n nfin=3 ; fast set
Nsc  setm  clk     vss  vss nmos_lvt l=20n nfin=3 ; fast set
Nsr  set   clear_n vdd  vdd pmos_lvt l=20n nfin=2 ; clear against the keeper
Nqp  q     set     vdd  vdd pmos_lvt l=20n nfin=3 ; drives gates and reset
Nqn  q     set     vss  vss nmos_lvt l=20n nfin=2 ; drives gates and reset
Nhp  set   q       vdd  vdd pmos_lvt l=40n nfin=1 ; weak keeper
Nhn  set   q       vss  vss nmos_lvt l=40n nfin=1 ; weak keeper

Cw_armp armp vss {0.15f*cap_scale*wire_scale}
Cw_arm  arm  vss {0.15f*cap_scale*wire_scale}
Cw_armb armb vss {0.15f*cap_scale*wire_scale}
Cw_set  set  vss {0.15f*cap_scale*wire_scale}
Cw_setm setm vss {0.15f*cap_scale*wire_scale}
.ends first_edge_canceller_flop

* ----------------------------------------------------------------------------
* canceller
* ----------------------------------------------------------------------------
.subckt first_edge_canceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd
+ pd_reset_n vdd vss

* clear while disarmed or without reference
xarmb   arm      armb                 vdd vss first_edge_canceller_inv
xclearn armb     ref_lost clear_n     vdd vss first_edge_canceller_nor
xclear  clear_n  clear                vdd vss first_edge_canceller_inv nfin_n=2 nfin_p=2

* line gate opens on a falling reference edge
xrefb   ref      refb                 vdd vss first_edge_canceller_inv
xopen   refb     clear    clear_n open vdd vss first_edge_canceller_flop
xline1  ref      open     line_b      vdd vss first_edge_canceller_nand
xline2  line_b   line_in              vdd vss first_edge_canceller_inv nfin_n=3 nfin_p=3

* detector enable one falling tap-0 edge later
xtap0b  tap0     tap0b                vdd vss first_edge_canceller_inv
xenable tap0b    clear    clear_n enable vdd vss first_edge_canceller_flop
xreset1 enable   reset_b              vdd vss first_edge_canceller_inv
xreset2 reset_b  pd_reset_n           vdd vss first_edge_canceller_inv nfin_n=2 nfin_p=2

* tap 8 sees the same inverter and clock-input load as tap 0
xtap8b  tap8     tap8b                vdd vss first_edge_canceller_inv
Ndp     vdd      tap8b    vdd  vdd pmos_lvt l=20n nfin=2 ; copy of flop clock load
Ndn     vss      tap8b    vss  vss nmos_lvt l=20n nfin=3 ; copy of flop clock load

* identical detector gates
* Only their rising edges are compared, so the falling nand stack and the
* inverter pull-up are widened for matching.
xref1   tap0     enable   ref_b       vdd vss first_edge_canceller_nand nfin_n=6
xref2   ref_b    ref_pd               vdd vss first_edge_canceller_inv nfin_n=4 nfin_p=8
xfb1    tap8     enable   fb_b        vdd vss first_edge_canceller_nand nfin_n=6
xfb2    fb_b     fb_pd                vdd vss first_edge_canceller_inv nfin_n=4 nfin_p=8

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_armb    armb    vss {0.15f*cap_scale*wire_scale}
Cw_clear_n clear_n vss {0.15f*cap_scale*wire_scale}
Cw_clear   clear   vss {0.15f*cap_scale*wire_scale}
Cw_refb    refb    vss {0.15f*cap_scale*wire_scale}
Cw_open    open    vss {0.15f*cap_scale*wire_scale}
Cw_line_b  line_b  vss {0.15f*cap_scale*wire_scale}
Cw_tap0b   tap0b   vss {0.15f*cap_scale*wire_scale}
Cw_tap8b   tap8b   vss {0.15f*cap_scale*wire_scale}
Cw_enable  enable  vss {0.15f*cap_scale*wire_scale}
Cw_reset_b reset_b vss {0.15f*cap_scale*wire_scale}
Cw_ref_b   ref_b   vss {0.15f*cap_scale*wire_scale}
Cw_fb_b    fb_b    vss {0.15f*cap_scale*wire_scale}
.ends first_edge_canceller

* ----------------------------------------------------------------------------
* tspc_divider.sp  Two true single-phase-clock toggle stages
* ----------------------------------------------------------------------------
.subckt tspc_divider ref reset_n clk_logic vdd vss

* ----------------------------------------------------------------------------
* input buffer
* ----------------------------------------------------------------------------
* The first stage's input capacitance follows its state, which alternates
* every reference cycle and moved the line's reference edge by 0.2 ps. The
* buffer gives ref one constant load.
Nbp1 refb  ref  vdd vdd pmos_lvt l=20n nfin=1 ; constant light load on ref
Nbn1 refb  ref  vss vss nmos_lvt l=20n nfin=1 ; constant light load on ref
Nbp2 clock refb vdd vdd pmos_lvt l=20n nfin=3 ; drives four clock gates of stage 1
Nbn2 clock refb vss vss nmos_lvt l=20n nfin=2 ; drives four clock gates of stage 1

* ----------------------------------------------------------------------------
* first stage, ref to half
* ----------------------------------------------------------------------------
* reset_n low parks half high, and the input node high so that no path fights it
N1ap s1_x      half    vdd  vdd pmos_lvt l=20n nfin=2 ; input latch, data from own output
N1bp s1_a      clock   s1_x vdd pmos_lvt l=20n nfin=2 ; input latch clock
N1an s1_a      half    s1_r vss nmos_lvt l=20n nfin=2 ; input latch, data from own output
N1rn s1_r      reset_n vss  vss nmos_lvt l=20n nfin=2 ; reset cuts the pull-down
N1rp s1_a      reset_n vdd  vdd pmos_lvt l=20n nfin=1 ; reset holds the input node high
N1qp half      reset_n vdd  vdd pmos_lvt l=20n nfin=1 ; reset holds half high without ref
N1cp s1_b      clock   vdd  vdd pmos_lvt l=20n nfin=2 ; precharge
N1dn s1_b      s1_a    s1_y vss nmos_lvt l=20n nfin=2 ; evaluate
N1en s1_y      clock   vss  vss nmos_lvt l=20n nfin=2 ; evaluate clock
N1fp half      s1_b    vdd  vdd pmos_lvt l=20n nfin=2 ; output stage, drives the second stage clock
N1gn half      clock   s1_z vss nmos_lvt l=20n nfin=2 ; output stage clock
N1hn s1_z      s1_b    vss  vss nmos_lvt l=20n nfin=2 ; output stage

* ----------------------------------------------------------------------------
* second stage, half to quarter
* ----------------------------------------------------------------------------
N2ap s2_x      quarter vdd  vdd pmos_lvt l=20n nfin=1 ; input latch, data from own output
N2bp s2_a      half    s2_x vdd pmos_lvt l=20n nfin=1 ; input latch clock
N2an s2_a      quarter s2_r vss nmos_lvt l=20n nfin=1 ; input latch, data from own output
N2rn s2_r      reset_n vss  vss nmos_lvt l=20n nfin=1 ; reset cuts the pull-down
N2rp s2_a      reset_n vdd  vdd pmos_lvt l=20n nfin=1 ; reset holds the input node high
N2qp quarter   reset_n vdd  vdd pmos_lvt l=20n nfin=1 ; reset holds clk_logic low at once
N2cp s2_b      half    vdd  vdd pmos_lvt l=20n nfin=1 ; precharge
N2dn s2_b      s2_a    s2_y vss nmos_lvt l=20n nfin=1 ; evaluate
N2en s2_y      half    vss  vss nmos_lvt l=20n nfin=1 ; evaluate clock
N2fp quarter   s2_b    vdd  vdd pmos_lvt l=20n nfin=1 ; output stage
N2gn quarter   half    s2_z vss nmos_lvt l=20n nfin=1 ; output stage clock
N2hn s2_z      s2_b    vss  vss nmos_lvt l=20n nfin=1 ; output stage

* ----------------------------------------------------------------------------
* clock driver
* ----------------------------------------------------------------------------
Nop  clk_logic quarter vdd  vdd pmos_lvt l=20n nfin=4 ; 5 fF of logic clock load
Non  clk_logic quarter vss  vss nmos_lvt l=20n nfin=4 ; 5 fF of logic clock load

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_refb    refb    vss {0.15f*cap_scale*wire_scale}
Cw_clock   clock   vss {0.15f*cap_scale*wire_scale}
Cw_half    half    vss {0.15f*cap_scale*wire_scale}
Cw_quarter quarter vss {0.15f*cap_scale*wire_scale}
Cw_s1_x    s1_x    vss {0.15f*cap_scale*wire_scale}
Cw_s1_a    s1_a    vss {0.15f*cap_scale*wire_scale}
Cw_s1_r    s1_r    vss {0.15f*cap_scale*wire_scale}
Cw_s1_b    s1_b    vss {0.15f*cap_scale*wire_scale}
Cw_s1_y    s1_y    vss {0.15f*cap_scale*wire_scale}
Cw_s1_z    s1_z    vss {0.15f*cap_scale*wire_scale}
Cw_s2_x    s2_x    vss {0.15f*cap_scale*wire_scale}
Cw_s2_a    s2_a    vss {0.15f*cap_scale*wire_scale}
Cw_s2_r    s2_r    vss {0.15f*cap_scale*wire_scale}
Cw_s2_b    s2_b    vss {0.15f*cap_scale*wire_scale}
Cw_s2_y    s2_y    vss {0.15f*cap_scale*wire_scale}
Cw_s2_z    s2_z    vss {0.15f*cap_scale*wire_scale}
.ends tspc_divider

* ----------------------------------------------------------------------------
* reference_receiver.sp  Two-inverter reference buffer
* ----------------------------------------------------------------------------
.subckt reference_receiver ref_pad ref vdd vss

* ----------------------------------------------------------------------------
* input inverter
* ----------------------------------------------------------------------------
Nin_p  mid ref_pad vdd vdd pmos_lvt l=20n nfin=3 ; 0.35 fF at the pad, gain sharpens the 30 ps edge
Nin_n  mid ref_pad vss vss nmos_lvt l=20n nfin=3 ; 0.35 fF at the pad, gain sharpens the 30 ps edge

* ----------------------------------------------------------------------------
* ref driver
* ----------------------------------------------------------------------------
Nout_p ref mid     vdd vdd pmos_lvt l=20n nfin=8 ; 6 fF of ref load at a 15 ps edge
Nout_n ref mid     vss vss nmos_lvt l=20n nfin=8 ; 6 fF of ref load at a 15 ps edge

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
.ends reference_receiver

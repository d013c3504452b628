* ----------------------------------------------------------------------------
* activity_detector.sp  Edge-reset current ramp into an inverter chain
* ----------------------------------------------------------------------------
.subckt activity_detector ref ref_lost vdd vss

* ----------------------------------------------------------------------------
* edge delay chain
* ----------------------------------------------------------------------------
Nd1p    ref_b    ref     vdd    vdd pmos_lvt l=20n  nfin=1 ; light load on ref
Nd1n    ref_b    ref     vss    vss nmos_lvt l=20n  nfin=1 ; light load on ref
Nd2p    late     ref_b   vdd    vdd pmos_lvt l=80n  nfin=1 ; long channel sets the reset width
Nd2n    late     ref_b   vss    vss nmos_lvt l=80n  nfin=1 ; long channel sets the reset width
Nd3p    late_b   late    vdd    vdd pmos_lvt l=80n  nfin=1 ; long channel sets the reset width
Nd3n    late_b   late    vss    vss nmos_lvt l=80n  nfin=1 ; long channel sets the reset width
Nd4p    later    late_b  vdd    vdd pmos_lvt l=20n  nfin=1 ; end of the falling-edge window
Nd4n    later    late_b  vss    vss nmos_lvt l=20n  nfin=1 ; end of the falling-edge window

* ----------------------------------------------------------------------------
* ramp reset on both edges
* ----------------------------------------------------------------------------
Nrise_a ramp     ref     rise_s vss nmos_lvt l=20n  nfin=4 ; rising edge, ref and late_b both high
Nrise_b rise_s   late_b  vss    vss nmos_lvt l=20n  nfin=4 ; empties the ramp within one window
Nfall_a ramp     ref_b   fall_s vss nmos_lvt l=20n  nfin=4 ; falling edge, ref_b and later both high
Nfall_b fall_s   later   vss    vss nmos_lvt l=20n  nfin=4 ; empties the ramp within one window

* ----------------------------------------------------------------------------
* ramp current and capacitor
* ----------------------------------------------------------------------------
* The capacitor is returned to vdd, so the ramp rises with the supply and
* ref_lost powers up high. A gate capacitor is used because it grows at the
* fast corner (14 fF at ff, 7 fF at ss), which offsets half the current spread.
Nsource ramp     vss     vdd    vdd pmos_rvt l=1.8u nfin=1 ; always on, 0.63 uA at tt sets the 5 ns time-out
Ncap    vdd      ramp    vdd    vdd pmos_lvt l=1u   nfin=5 ; 10 fF at tt, inverted over the whole ramp

* ----------------------------------------------------------------------------
* squaring chain
* ----------------------------------------------------------------------------
Nq1p    stopped  ramp    vdd    vdd pmos_lvt l=20n  nfin=1 ; trips below vdd/2
Nq1n    stopped  ramp    vss    vss nmos_lvt l=20n  nfin=2 ; trips below vdd/2, clear of the ramp at power-up
Nq2p    lost_b   stopped vdd    vdd pmos_lvt l=20n  nfin=1 ; squares the slow first stage
Nq2n    lost_b   stopped vss    vss nmos_lvt l=20n  nfin=1 ; squares the slow first stage
Nq3p    lost_x   lost_b  vdd    vdd pmos_lvt l=20n  nfin=1 ; predriver
Nq3n    lost_x   lost_b  vss    vss nmos_lvt l=20n  nfin=1 ; predriver
Nq4p    ref_lost lost_x  vdd    vdd pmos_lvt l=20n  nfin=3 ; 5 fF of reset fan-out
Nq4n    ref_lost lost_x  vss    vss nmos_lvt l=20n  nfin=3 ; 5 fF of reset fan-out

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_ref_b   ref_b   vss {0.15f*cap_scale*wire_scale}
Cw_late    late    vss {0.15f*cap_scale*wire_scale}
Cw_late_b  late_b  vss {0.15f*cap_scale*wire_scale}
Cw_later   later   vss {0.15f*cap_scale*wire_scale}
Cw_rise_s  rise_s  vss {0.15f*cap_scale*wire_scale}
Cw_fall_s  fall_s  vss {0.15f*cap_scale*wire_scale}
Cw_ramp    ramp    vss {0.15f*cap_scale*wire_scale}
Cw_stopped stopped vss {0.15f*cap_scale*wire_scale}
Cw_lost_b  lost_b  vss {0.15f*cap_scale*wire_scale}
Cw_lost_x  lost_x  vss {0.15f*cap_scale*wire_scale}
.ends activity_detector

* ----------------------------------------------------------------------------
* pulse_generator.sp  Tap AND delayed inverse, three-inverter delay
* ----------------------------------------------------------------------------
.subckt pulse_generator tap pulse vdd vss

* ----------------------------------------------------------------------------
* delayed inverse
* ----------------------------------------------------------------------------
* The width follows three gate delays, so it spreads with the corner (about
* 18 ps at ff and 38 ps at ss). It stays far below the 104 ps tap spacing.
Nd1p  delay1   tap      vdd    vdd  pmos_lvt  l=20n  nfin=1  ; light load on the tap
Nd1n  delay1   tap      vss    vss  nmos_lvt  l=20n  nfin=1  ; light load on the tap
Nd2p  delay2   delay1   vdd    vdd  pmos_lvt  l=40n  nfin=1  ; long channel sets the width
Nd2n  delay2   delay1   vss    vss  nmos_lvt  l=40n  nfin=1  ; long channel sets the width
Nd3p  late_n   delay2   vdd    vdd  pmos_lvt  l=40n  nfin=1  ; long channel sets the width
Nd3n  late_n   delay2   vss    vss  nmos_lvt  l=40n  nfin=1  ; long channel sets the width

* ----------------------------------------------------------------------------
* and gate
* ----------------------------------------------------------------------------
Nap   pulse_n  tap      vdd    vdd  pmos_lvt  l=20n  nfin=1  ; nand pull-up
Nbp   pulse_n  late_n   vdd    vdd  pmos_lvt  l=20n  nfin=1  ; nand pull-up
Nan   pulse_n  tap      stack  vss  nmos_lvt  l=20n  nfin=2  ; stacked pair, tap on top for a fast start
Nbn   stack    late_n   vss    vss  nmos_lvt  l=20n  nfin=2  ; stacked pair
Nop   pulse    pulse_n  vdd    vdd  pmos_lvt  l=20n  nfin=2  ; drives one latch pull-down
Non   pulse    pulse_n  vss    vss  nmos_lvt  l=20n  nfin=2  ; drives one latch pull-down

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_delay1       delay1   vss {0.15f*cap_scale*wire_scale}
Cw_delay2       delay2   vss {0.15f*cap_scale*wire_scale}
Cw_late_n       late_n   vss {0.15f*cap_scale*wire_scale}
Cw_pulse_n      pulse_n  vss {0.15f*cap_scale*wire_scale}
Cw_stack        stack    vss {0.15f*cap_scale*wire_scale}
.ends pulse_generator

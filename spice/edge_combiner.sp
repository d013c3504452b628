* ----------------------------------------------------------------------------
* edge_combiner.sp  Eight tap pulse generators into one set-reset latch
* ----------------------------------------------------------------------------
.subckt edge_combiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 arm q qb vdd vss

* odd taps set, even taps reset, so the latch rests low
xpulse1 tap1 set1   vdd vss pulse_generator
xpulse2 tap2 reset1 vdd vss pulse_generator
xpulse3 tap3 set2   vdd vss pulse_generator
xpulse4 tap4 reset2 vdd vss pulse_generator
xpulse5 tap5 set3   vdd vss pulse_generator
xpulse6 tap6 reset3 vdd vss pulse_generator
xpulse7 tap7 set4   vdd vss pulse_generator
xpulse8 tap8 reset4 vdd vss pulse_generator

xlatch set1 set2 set3 set4 reset1 reset2 reset3 reset4 arm q qb vdd vss set_reset_latch

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_set1    set1    vss {0.15f*cap_scale*wire_scale}
Cw_set2    set2    vss {0.15f*cap_scale*wire_scale}
Cw_set3    set3    vss {0.15f*cap_scale*wire_scale}
Cw_set4    set4    vss {0.15f*cap_scale*wire_scale}
Cw_reset1  reset1  vss {0.15f*cap_scale*wire_scale}
Cw_reset2  reset2  vss {0.15f*cap_scale*wire_scale}
Cw_reset3  reset3  vss {0.15f*cap_scale*wire_scale}
Cw_reset4  reset4  vss {0.15f*cap_scale*wire_scale}
.ends edge_combiner

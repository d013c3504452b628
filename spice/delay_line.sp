* ----------------------------------------------------------------------------
* delay_line.sp  Eight starved cells between dummy input and load cells
* ----------------------------------------------------------------------------
.subckt delay_line line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ vbn vbp band0 band1 band2 band3 vdd vss

* dummy input cell, gives tap0 the same edge as every later tap
xcell0 line_in n0 tap0 vbn vbp band0 band1 band2 band3 vdd vss delay_cell

* active cells
xcell1 n0 n1 tap1 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell2 n1 n2 tap2 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell3 n2 n3 tap3 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell4 n3 n4 tap4 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell5 n4 n5 tap5 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell6 n5 n6 tap6 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell7 n6 n7 tap7 vbn vbp band0 band1 band2 band3 vdd vss delay_cell
xcell8 n7 n8 tap8 vbn vbp band0 band1 band2 band3 vdd vss delay_cell

* dummy load cell, loads n8 as every cell loads the one before it
xcell9 n8 n9 tapd vbn vbp band0 band1 band2 band3 vdd vss delay_cell

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_n0    n0    vss {0.15f*cap_scale*wire_scale}
Cw_n1    n1    vss {0.15f*cap_scale*wire_scale}
Cw_n2    n2    vss {0.15f*cap_scale*wire_scale}
Cw_n3    n3    vss {0.15f*cap_scale*wire_scale}
Cw_n4    n4    vss {0.15f*cap_scale*wire_scale}
Cw_n5    n5    vss {0.15f*cap_scale*wire_scale}
Cw_n6    n6    vss {0.15f*cap_scale*wire_scale}
Cw_n7    n7    vss {0.15f*cap_scale*wire_scale}
Cw_n8    n8    vss {0.15f*cap_scale*wire_scale}
Cw_n9    n9    vss {0.15f*cap_scale*wire_scale}
Cw_tapd  tapd  vss {1.0f*cap_scale*wire_scale}
.ends delay_line

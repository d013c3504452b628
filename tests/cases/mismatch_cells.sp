* ----------------------------------------------------------------------------
* mismatch_cells.sp  Two-level cells for the mismatch netlist tests
* ----------------------------------------------------------------------------
.subckt test_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=4 ; pull-up
Nn out in vss vss nmos_lvt l=20n
+ nfin=1
Cw out vss {0.15f*cap_scale*wire_scale}
.ends test_inverter

.subckt test_buffer in out vdd vss
xfirst  in  mid out_first vdd vss test_pair
Nload mid vss vss vss nmos_lvt l=40n nfin=16
.ends test_buffer

.subckt test_pair in mid out vdd vss
xa in  mid vdd vss test_inverter
xb mid out vdd vss test_inverter
.ends test_pair

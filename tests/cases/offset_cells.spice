* ----------------------------------------------------------------------------
* offset_cells.spice  Two-level cells for the netlist writer tests
* ----------------------------------------------------------------------------
.subckt pair_inv a y vdd vss nfin_n=1 nfin_p=2
Np y a vdd vdd pmos_lvt l=20n nfin={nfin_p}
Nn y a vss vss nmos_lvt l=20n nfin={nfin_n}
.ends pair_inv

.subckt pair_buffer a y vdd vss
xfirst  a  mid vdd vss pair_inv
xsecond mid y  vdd vss pair_inv nfin_n=4 nfin_p=4
Nload   vdd y vdd vdd
+ pmos_lvt l=20n nfin=16
Cw_mid  mid vss {0.15f*cap_scale*wire_scale}
.ends pair_buffer

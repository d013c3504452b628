* ----------------------------------------------------------------------------
* offset_cells_garbled.spice  A cell that never ends
* ----------------------------------------------------------------------------
.subckt pair_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=1

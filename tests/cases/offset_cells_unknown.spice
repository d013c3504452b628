* ----------------------------------------------------------------------------
* offset_cells_unknown.spice  A fin count from a parameter that is not defined
* ----------------------------------------------------------------------------
.subckt pair_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin={nfin_p}
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends pair_inv

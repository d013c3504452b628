* ----------------------------------------------------------------------------
* delay_cell.sp  Current-starved inverter pair with switched shunt bands
* ----------------------------------------------------------------------------
.subckt delay_cell in out tap vbn vbp band0 band1 band2 band3 vdd vss

* ----------------------------------------------------------------------------
* first starved inverter
* ----------------------------------------------------------------------------
Nstp1 railp1 vbp  vdd    vdd pmos_lvt l=40n nfin=288 ; starver, 12:1 mirror of vbp at c = 3, long for flicker noise
Ninp1 mid    in   railp1 vdd pmos_lvt l=20n nfin=192 ; switch, passes the starver current early in the input ramp
Ninn1 mid    in   railn1 vss nmos_lvt l=20n nfin=144 ; switch, passes the starver current early in the input ramp
Nstn1 railn1 vbn  vss    vss nmos_lvt l=40n nfin=192 ; starver, 6:1 mirror of vbn, long for flicker noise

Cfix1 mid vss {75f*cap_scale} ; about 110 fF at band 0 with the devices, one unit is 11% of it

* band capacitors, switched at the bottom plate
Cband10 mid  bot10 {12f*cap_scale}
Cband11 mid  bot11 {24f*cap_scale}
Cband12 mid  bot12 {48f*cap_scale}
Cband13 mid  bot13 {96f*cap_scale}
Nsw10   bot10 band0 vss vss nmos_lvt l=20n nfin=11 ; switch RC near 6 ps
Nsw11   bot11 band1 vss vss nmos_lvt l=20n nfin=22 ; switch RC near 6 ps
Nsw12   bot12 band2 vss vss nmos_lvt l=20n nfin=44 ; switch RC near 6 ps
Nsw13   bot13 band3 vss vss nmos_lvt l=20n nfin=88 ; switch RC near 6 ps

* mid rests high, so an idle bottom plate left near vss would be driven below
* vss on the first falling edge and clamped by its switch, loading that edge
* alone. Weak keepers hold idle bottom plates at vdd instead.
Nkp10   bot10 band0 vdd vdd pmos_rvt l=40n nfin=1   ; keeper, leakage level only
Nkp11   bot11 band1 vdd vdd pmos_rvt l=40n nfin=1   ; keeper, leakage level only
Nkp12   bot12 band2 vdd vdd pmos_rvt l=40n nfin=1   ; keeper, leakage level only
Nkp13   bot13 band3 vdd vdd pmos_rvt l=40n nfin=1   ; keeper, leakage level only

* ----------------------------------------------------------------------------
* second starved inverter
* ----------------------------------------------------------------------------
Nstp2 railp2 vbp  vdd    vdd pmos_lvt l=40n nfin=288 ; starver, matches the first
Ninp2 out    mid  railp2 vdd pmos_lvt l=20n nfin=192 ; switch, matches the first
Ninn2 out    mid  railn2 vss nmos_lvt l=20n nfin=144 ; switch, matches the first
Nstn2 railn2 vbn  vss    vss nmos_lvt l=40n nfin=192 ; starver, matches the first

Cfix2 out vss {72.1f*cap_scale} ; less the 2.9 fF that the tap buffer's matched first stage adds, so the node keeps its capacitance

* band capacitors
Cband20 out  bot20 {12f*cap_scale}
Cband21 out  bot21 {24f*cap_scale}
Cband22 out  bot22 {48f*cap_scale}
Cband23 out  bot23 {96f*cap_scale}
Nsw20   bot20 band0 vss vss nmos_lvt l=20n nfin=11 ; matches the first node
Nsw21   bot21 band1 vss vss nmos_lvt l=20n nfin=22 ; matches the first node
Nsw22   bot22 band2 vss vss nmos_lvt l=20n nfin=44 ; matches the first node
Nsw23   bot23 band3 vss vss nmos_lvt l=20n nfin=88 ; matches the first node

* ----------------------------------------------------------------------------
* tap buffer
* ----------------------------------------------------------------------------
Ntapp1 tapb out  vdd vdd pmos_lvt l=20n nfin=24 ; its threshold is read on the slow node, so sized for matching
Ntapn1 tapb out  vss vss nmos_lvt l=20n nfin=16 ; its threshold is read on the slow node, so sized for matching
Ntapp2 tap  tapb vdd vdd pmos_lvt l=20n nfin=6 ; drives 2 fF of wire and gate
Ntapn2 tap  tapb vss vss nmos_lvt l=20n nfin=4 ; drives 2 fF of wire and gate

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_mid    mid    vss {0.15f*cap_scale*wire_scale}
Cw_railp1 railp1 vss {0.15f*cap_scale*wire_scale}
Cw_railn1 railn1 vss {0.15f*cap_scale*wire_scale}
Cw_railp2 railp2 vss {0.15f*cap_scale*wire_scale}
Cw_railn2 railn2 vss {0.15f*cap_scale*wire_scale}
Cw_bot10  bot10  vss {0.15f*cap_scale*wire_scale}
Cw_bot11  bot11  vss {0.15f*cap_scale*wire_scale}
Cw_bot12  bot12  vss {0.15f*cap_scale*wire_scale}
Cw_bot13  bot13  vss {0.15f*cap_scale*wire_scale}
Cw_bot20  bot20  vss {0.15f*cap_scale*wire_scale}
Cw_bot21  bot21  vss {0.15f*cap_scale*wire_scale}
Cw_bot22  bot22  vss {0.15f*cap_scale*wire_scale}
Cw_bot23  bot23  vss {0.15f*cap_scale*wire_scale}
Cw_tapb   tapb   vss {0.15f*cap_scale*wire_scale}
.ends delay_cell

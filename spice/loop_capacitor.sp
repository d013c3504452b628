* ----------------------------------------------------------------------------
* loop_capacitor.sp  Band-switched loop capacitor on vctrl
* ----------------------------------------------------------------------------
.subckt loop_capacitor vctrl band0 band1 band2 band3 vss

* ----------------------------------------------------------------------------
* capacitors
* ----------------------------------------------------------------------------
* ASAP7 has no capacitor device, so the elements are ideal. The fixed part and
* the 1:2:4:8 units follow the delay cell's node capacitance, measured as the
* line delay at vmid over the bands, so the loop gain does not follow the band.
Cfixed vctrl vss   {370f*cap_scale}
Cunit0 vctrl bot0  {40f*cap_scale}
Cunit1 vctrl bot1  {80f*cap_scale}
Cunit2 vctrl bot2  {160f*cap_scale}
Cunit3 vctrl bot3  {320f*cap_scale}

* ----------------------------------------------------------------------------
* bottom-plate switches
* ----------------------------------------------------------------------------
* Switches are sized for about 50 ps of RC, not less, because an idle unit's
* bottom plate follows vctrl and every fin leaks into vctrl at 105 C.
Nsw0   bot0 band0 vss vss nmos_rvt l=20n nfin=7  ; 1.2 kohm at ss, RC 50 ps
Nsw1   bot1 band1 vss vss nmos_rvt l=20n nfin=14 ; 600 ohm at ss, RC 50 ps
Nsw2   bot2 band2 vss vss nmos_rvt l=20n nfin=27 ; 300 ohm at ss, RC 50 ps
Nsw3   bot3 band3 vss vss nmos_rvt l=20n nfin=53 ; 160 ohm at ss, RC 50 ps

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_bot0 bot0 vss {0.15f*cap_scale*wire_scale}
Cw_bot1 bot1 vss {0.15f*cap_scale*wire_scale}
Cw_bot2 bot2 vss {0.15f*cap_scale*wire_scale}
Cw_bot3 bot3 vss {0.15f*cap_scale*wire_scale}
.ends loop_capacitor

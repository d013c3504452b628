* ----------------------------------------------------------------------------
* drift_monitor.sp  Two self-biased comparators with switched mirror hysteresis
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* one comparator, above high while vin is above vref
* ----------------------------------------------------------------------------
* vin drives the diode side of the mirror, whose node moves by a few mV only,
* so the output swing does not kick back into vin. Below the level a copy of
* k = 16/192 of the diode joins the diode, and above it a second copy feeds
* amp, which puts the hysteresis symmetric about vref at about 2 nUT k.
* Each copy has its own switch and drain, so that amp and mirror are never
* joined while the switches change over.
.subckt drift_monitor_comparator vin vref nbias above below vdd vss

* input pair and mirror
Nin     mirror  vin     tail    vss  nmos_lvt  l=40n   nfin=192 ; offset, 20 mV / sqrt(192) a device
Nref    amp     vref    tail    vss  nmos_lvt  l=40n   nfin=192 ; offset, matches Nin
Ndiode  mirror  mirror  vdd     vdd  pmos_rvt  l=100n  nfin=192 ; offset; rvt keeps vsg several nUT at ff
Nout    amp     mirror  vdd     vdd  pmos_rvt  l=100n  nfin=192 ; offset, matches Ndiode
Ntail   tail    nbias   vss     vss  nmos_lvt  l=100n  nfin=32  ; 4 x bias, 1 uA at tt

* hysteresis fraction, 16/192 of the diode current
Nadd    added   mirror  vdd     vdd  pmos_rvt  l=100n  nfin=16  ; k = 0.083 into amp above the level
Nup     added   stage   amp     vdd  pmos_rvt  l=20n   nfin=2   ; on above the level, rvt for low leakage off
Nshare  shared  mirror  vdd     vdd  pmos_rvt  l=100n  nfin=16  ; k = 0.083 off the diode below it
Ndown   shared  above_x mirror  vdd  pmos_rvt  l=20n   nfin=2   ; on below the level, rvt for low leakage off

* gain stage, density matched to the diode so that amp trips at the mirror level
Ngain   stage   amp     vdd     vdd  pmos_rvt  l=100n  nfin=48  ; 0.125 uA over 48 fins, as Ndiode
Nsink   stage   nbias   vss     vss  nmos_lvt  l=100n  nfin=4   ; 0.5 x bias

* squaring and drive
Nxp     above_x stage   vdd     vdd  pmos_lvt  l=20n   nfin=1   ; light load on the 0.125 uA stage
Nxn     above_x stage   vss     vss  nmos_lvt  l=20n   nfin=1   ; light load on the 0.125 uA stage
Nbp     below   above_x vdd     vdd  pmos_lvt  l=20n   nfin=2   ; 1 fF wire and a logic input
Nbn     below   above_x vss     vss  nmos_lvt  l=20n   nfin=2   ; 1 fF wire and a logic input
Nap     above   below   vdd     vdd  pmos_lvt  l=20n   nfin=2   ; 1 fF wire and a logic input
Nan     above   below   vss     vss  nmos_lvt  l=20n   nfin=2   ; 1 fF wire and a logic input

Cw_mirror  mirror  vss {0.15f*cap_scale*wire_scale}
Cw_amp     amp     vss {0.15f*cap_scale*wire_scale}
Cw_tail    tail    vss {0.15f*cap_scale*wire_scale}
Cw_added   added   vss {0.15f*cap_scale*wire_scale}
Cw_shared  shared  vss {0.15f*cap_scale*wire_scale}
Cw_stage   stage   vss {0.15f*cap_scale*wire_scale}
Cw_above_x above_x vss {0.15f*cap_scale*wire_scale}
.ends drift_monitor_comparator

* ----------------------------------------------------------------------------
* monitor
* ----------------------------------------------------------------------------
.subckt drift_monitor vctrl vqlow vqhigh drift_low drift_high vdd vss

* bias, 0.25 uA at tt
Rbias   vdd     nbias   {2meg*res_scale}
Nbias   nbias   nbias   vss     vss  nmos_lvt  l=100n  nfin=8   ; master of the tails and sinks

xlow    vctrl vqlow  nbias low_above drift_low   vdd vss drift_monitor_comparator
xhigh   vctrl vqhigh nbias drift_high high_below vdd vss drift_monitor_comparator

Cw_nbias      nbias      vss {0.15f*cap_scale*wire_scale}
Cw_low_above  low_above  vss {0.15f*cap_scale*wire_scale}
Cw_high_below high_below vss {0.15f*cap_scale*wire_scale}
.ends drift_monitor

* ----------------------------------------------------------------------------
* delay_cell.sp  Behavioural current ramp with switched band capacitors
* ----------------------------------------------------------------------------
.subckt delay_cell in out tap vbn vbp band0 band1 band2 band3 vdd vss

* The ramp current is 320 uA per bias unit, read as 0.2 V plus 0.2 V per
* unit on vbn and vbp. A cell's delay is the charge that takes the ramp node
* to vdd/2, divided by that current.
.param iunit  = 320u
.param cfix   = 100f
.param cunit  = 3.5f
.param vth    = {vdd/2}
.param vsense = 25m
.param vedge  = 20m
.param vpark  = 10m

.model band_switch sw(vt={vdd/2} vh=0 ron=10 roff=1e12)

* ----------------------------------------------------------------------------
* ramp node
* ----------------------------------------------------------------------------
* The expressions branch so that only the active term is evaluated, which
* keeps a long loop run fast. Each source tapers off within vpark of its
* rail, so the ramp parks there between edges.
Bramp   vss  ramp  I = {iunit*max(0, (v(vbn,vss) + v(vdd,vbp))/0.4 - 1)
+   * (v(in,vss) > vth + vsense
+      ? (v(ramp,vss) < vdd - vpark ? 1 : max(0, (vdd - v(ramp,vss))/vpark))
+      : v(in,vss) < vth - vsense
+      ? (v(ramp,vss) > vpark ? -1 : -max(0, v(ramp,vss)/vpark))
+      : (1 + (v(in,vss) - vth)/vsense)/2
+        * max(0, min(1, (vdd - v(ramp,vss))/vpark))
+      - (1 - (v(in,vss) - vth)/vsense)/2
+        * max(0, min(1, v(ramp,vss)/vpark)))}
Cramp   ramp  vss  {cfix*cap_scale}

* ----------------------------------------------------------------------------
* band loads
* ----------------------------------------------------------------------------
Sband0  ramp  load0  band0  vss  band_switch
Sband1  ramp  load1  band1  vss  band_switch
Sband2  ramp  load2  band2  vss  band_switch
Sband3  ramp  load3  band3  vss  band_switch
Cband0  load0  vss  {1*cunit*cap_scale}
Cband1  load1  vss  {2*cunit*cap_scale}
Cband2  load2  vss  {4*cunit*cap_scale}
Cband3  load3  vss  {8*cunit*cap_scale}

* ----------------------------------------------------------------------------
* output and tap buffers
* ----------------------------------------------------------------------------
Bout    out  vss  V = {v(ramp,vss) > vth + vedge ? vdd : v(ramp,vss) < vth - vedge ? 0
+                      : vdd*(0.5 + (v(ramp,vss) - vth)/(2*vedge))}
Etap    tap  vss  out  vss  1

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_ramp   ramp   vss  {0.15f*cap_scale*wire_scale}
Cw_load0  load0  vss  {0.15f*cap_scale*wire_scale}
Cw_load1  load1  vss  {0.15f*cap_scale*wire_scale}
Cw_load2  load2  vss  {0.15f*cap_scale*wire_scale}
Cw_load3  load3  vss  {0.15f*cap_scale*wire_scale}
.ends delay_cell

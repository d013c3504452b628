* ----------------------------------------------------------------------------
* charge_pump.sp  Behavioural steered current pair with preset switches
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb vctrl vcp_n vcp_p pump_en
+ preset_mid preset_fast preset_slow vmid vlow vhigh vdd vss

* 62.5 uA per bias unit, read as 0.2 V plus 0.2 V per unit of gate drive
.param iunit   = 62.5u
.param vcomply = 0.1
.param rpreset = 1k

* ----------------------------------------------------------------------------
* pump currents
* ----------------------------------------------------------------------------
* Each source falls linearly to zero within vcomply of its rail, as a
* transistor source leaves saturation. up and upb steer the source
* differentially, dn and dnb the sink.
Bsource  vss    vctrl  I = {v(pump_en,vss) < vdd/2 || v(up,upb) < -0.99*vdd ? 0
+                          : iunit*max(0, v(vdd,vcp_p)/0.2 - 1)
+                            * (0.5 + v(up,upb)/(2*vdd))
+                            * max(0, min(1, v(vdd,vctrl)/vcomply))}
Bsink    vctrl  vss    I = {v(pump_en,vss) < vdd/2 || v(dn,dnb) < -0.99*vdd ? 0
+                          : iunit*max(0, v(vcp_n,vss)/0.2 - 1)
+                            * (0.5 + v(dn,dnb)/(2*vdd))
+                            * max(0, min(1, v(vctrl,vss)/vcomply))}

* ----------------------------------------------------------------------------
* presets
* ----------------------------------------------------------------------------
.model preset_switch sw(vt={vdd/2} vh=0 ron={rpreset} roff=1e12)

Smid   vctrl  vmid   preset_mid   vss  preset_switch
Sfast  vctrl  vhigh  preset_fast  vss  preset_switch
Sslow  vctrl  vlow   preset_slow  vss  preset_switch
.ends charge_pump

* ----------------------------------------------------------------------------
* bias_generator.sp  Behavioural clamped control-to-current map
* ----------------------------------------------------------------------------
.subckt bias_generator vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5
+ vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd vss

* The bias nets carry current as a gate drive, 0.2 V plus 0.2 V per unit
* (vbn and vcp_n above vss, vbp and vcp_p below vdd). One unit is 320 uA in
* a delay cell and 62.5 uA in the pump, so the pump follows the line.
.param vfloor = 0.18
.param vceil  = 0.52
.param slope  = {1/0.9}

* ----------------------------------------------------------------------------
* control to current
* ----------------------------------------------------------------------------
* Units rise from 0.98 to 1.36 between vfloor and vceil and stay flat
* outside, so a band spans less than 1.4 from rail to rail.
Bdrive  drive  vss  V = {v(en,vss) < vdd/2 ? 0
+                        : 0.2 + 0.2*(1 + slope
+                          * (max(vfloor, min(vceil, v(vctrl,vss))) - 0.2))}

* ----------------------------------------------------------------------------
* bias outputs
* ----------------------------------------------------------------------------
Evbn    vbn    vss    drive  vss  1
Evbp    vdd    vbp    drive  vss  1
Evcp_n  vcp_n  vss    drive  vss  1
Evcp_p  vdd    vcp_p  drive  vss  1

* preset levels at the pump's compliance limits
Evmid   vmid   vss  vdd  vss  0.5
Vvlow   vlow   vss  0.2
Vvhigh  vhigh  vss  0.5
Vvqlow  vqlow  vss  0.275
Vvqhigh vqhigh vss  0.425

Cw_drive  drive  vss  {0.15f*cap_scale*wire_scale}
.ends bias_generator

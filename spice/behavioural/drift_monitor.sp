* ----------------------------------------------------------------------------
* drift_monitor.sp  Behavioural comparators with hysteresis
* ----------------------------------------------------------------------------
.subckt drift_monitor vctrl vqlow vqhigh drift_low drift_high vdd vss

* Each decision node settles through an RC of 20 ns at tt, so the outputs
* follow a 10 mV step in 9 to 20 ns over corners, inside the 6 to 24 ns of
* the transistor block. Its own state moves the threshold by half of
* hysteresis, so a held output keeps its level until vctrl passes the level
* by that much the other way. Regeneration starts about 0.2 mV before the
* full shift, so the block switches about 2.5 mV either side of its level.
.param hysteresis = 5.4m
.param sharpness  = 0.2m
.param rsettle    = 20k
.param csettle    = 1p

* input gates of both comparators, about 6.5 fF at vmid
Cin     vctrl  vss  {6.5f*cap_scale}

* ----------------------------------------------------------------------------
* decisions
* ----------------------------------------------------------------------------
Blow    low_next  vss  V = {v(vdd,vss)*0.5*(1 + tanh((v(vqlow,vss) - v(vctrl,vss)
+                          + hysteresis*(v(low_state,vss)/max(v(vdd,vss), 0.1) - 0.5))/sharpness))}
Rlow    low_next  low_state  {rsettle*res_scale}
Clow    low_state vss        {csettle*cap_scale}

Bhigh   high_next vss  V = {v(vdd,vss)*0.5*(1 + tanh((v(vctrl,vss) - v(vqhigh,vss)
+                          + hysteresis*(v(high_state,vss)/max(v(vdd,vss), 0.1) - 0.5))/sharpness))}
Rhigh   high_next high_state {rsettle*res_scale}
Chigh   high_state vss       {csettle*cap_scale}

* ----------------------------------------------------------------------------
* outputs
* ----------------------------------------------------------------------------
* The outputs cross the supply while the state moves about a tenth of it,
* which gives 10 to 90% edges of about 4 ns. A clipped gain stalled the
* time step.
Bdrift_low   drift_low   vss  V = {v(vdd,vss)*0.5*(1 + tanh(20*(v(low_state,vss)/max(v(vdd,vss), 0.1) - 0.5)))}
Bdrift_high  drift_high  vss  V = {v(vdd,vss)*0.5*(1 + tanh(20*(v(high_state,vss)/max(v(vdd,vss), 0.1) - 0.5)))}

Cw_low_next   low_next   vss  {0.15f*cap_scale*wire_scale}
Cw_high_next  high_next  vss  {0.15f*cap_scale*wire_scale}
Cw_low_state  low_state  vss  {0.15f*cap_scale*wire_scale}
Cw_high_state high_state vss  {0.15f*cap_scale*wire_scale}
.ends drift_monitor

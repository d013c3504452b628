* ----------------------------------------------------------------------------
* phase_detector.sp  Behavioural tri-state detector with width limit
* ----------------------------------------------------------------------------
.subckt phase_detector ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3 up upb dn dnb late window
+ vdd vss

.model detector_adc    adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                                 rise_delay=1p fall_delay=1p)
.model detector_high   d_pullup(load=1f)
.model detector_flop   d_dff(clk_delay=5p set_delay=5p reset_delay=5p
+                            rise_delay=1p fall_delay=1p ic=0)
.model detector_and    d_and(rise_delay=5p fall_delay=5p)
.model detector_or     d_or(rise_delay=5p fall_delay=5p)
.model detector_nor    d_nor(rise_delay=5p fall_delay=5p)
.model reset_delay     d_buffer(rise_delay=10p fall_delay=1p)
.model limit_delay     d_buffer(rise_delay=85p fall_delay=1p)
.model window_delay    d_buffer(rise_delay=16p fall_delay=1p)
.model gate_dac        dac_bridge(out_low=0 out_high={vdd}
+                                 t_rise=8p t_fall=8p)
.model flag_dac        dac_bridge(out_low=0 out_high={vdd}
+                                 t_rise=20p t_fall=20p)

asense  [ref_pd fb_pd pd_reset_n]  [ref_level fb_level run]  detector_adc
ahigh   always_high  detector_high

* ----------------------------------------------------------------------------
* tri-state core
* ----------------------------------------------------------------------------
aupflop  always_high ref_level NULL clear up_state up_state_b detector_flop
adnflop  always_high fb_level  NULL clear dn_state dn_state_b detector_flop
aboth    [up_state dn_state]  both       detector_and
adelay   both                 both_late  reset_delay
aclear   [both_late ~run]     clear      detector_or

* ----------------------------------------------------------------------------
* pump gates
* ----------------------------------------------------------------------------
* A pump output rises with its analog input edge and falls when the pair is
* reset or 100 ps after it rose, whichever comes first. The flip-flops keep
* their state past the cut, so a late partner edge still resets the pair and
* the next comparison stays paired.
aupspent ref_level clear NULL ~ref_level up_spent up_spent_b detector_flop
adnspent fb_level  clear NULL ~fb_level  dn_spent dn_spent_b detector_flop
aupold   up_state  up_old  limit_delay
adnold   dn_state  dn_old  limit_delay
aupgate  [run ~up_spent ~up_old]  up_open  detector_and
adngate  [run ~dn_spent ~dn_old]  dn_open  detector_and
adrive   [up_open dn_open]  [up_gate dn_gate]  gate_dac

Bup   up   vss  V = {min(v(ref_pd,vss), v(up_gate,vss))}
Bupb  upb  vss  V = {vdd - min(v(ref_pd,vss), v(up_gate,vss))}
Bdn   dn   vss  V = {min(v(fb_pd,vss),  v(dn_gate,vss))}
Bdnb  dnb  vss  V = {vdd - min(v(fb_pd,vss),  v(dn_gate,vss))}

* ----------------------------------------------------------------------------
* sign and window samplers
* ----------------------------------------------------------------------------
* The window samplers are set while pd_reset_n is low, so late and window
* both start low.
alate    up_state  dn_state  NULL ~run late_level late_level_b detector_flop
aupwin   up_state  up_aged   window_delay
adnwin   dn_state  dn_aged   window_delay
aearly   up_aged   dn_state  ~run NULL ref_early ref_early_b detector_flop
atardy   dn_aged   up_state  ~run NULL fb_early  fb_early_b  detector_flop
awindow  [ref_early fb_early]  window_level  detector_nor
aflags   [late_level window_level]  [late window]  flag_dac

Cw_up_gate  up_gate  vss  {0.15f*cap_scale*wire_scale}
Cw_dn_gate  dn_gate  vss  {0.15f*cap_scale*wire_scale}
.ends phase_detector

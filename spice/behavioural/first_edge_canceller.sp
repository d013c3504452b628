* ----------------------------------------------------------------------------
* first_edge_canceller.sp  Behavioural falling-edge flip-flops and tap gates
* ----------------------------------------------------------------------------
.subckt first_edge_canceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd
+ pd_reset_n vdd vss

.model canceller_adc  adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                               rise_delay=1p fall_delay=1p)
.model canceller_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p
+                           rise_delay=1p fall_delay=1p ic=0)
.model canceller_or   d_or(rise_delay=5p fall_delay=5p)
.model enable_dac     dac_bridge(out_low=0 out_high={vdd}
+                                t_rise=10p t_fall=10p)

asense  [ref tap0 arm ref_lost]
+       [ref_level tap0_level arm_level lost_level]  canceller_adc

* arm low or ref_lost high clears both flip-flops
aclear  [~arm_level lost_level]  clear  canceller_or

* ----------------------------------------------------------------------------
* flip-flops
* ----------------------------------------------------------------------------
* open rises on a falling reference edge, enable on the next falling tap-0
* edge, so the first tap-0 edge never reaches ref_pd.
aopen   arm_level ~ref_level  NULL clear open   open_b   canceller_flop
aenable open      ~tap0_level NULL clear enable enable_b canceller_flop
adrive  [open enable]  [open_gate pd_reset_n]  enable_dac

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------
* The gates are analog minimum functions, so the gated edges keep the exact
* timing of ref, tap0 and tap8. ref_pd and fb_pd see identical gates.
Bline   line_in  vss  V = {min(v(ref,vss),  v(open_gate,vss))}
Bref_pd ref_pd   vss  V = {min(v(tap0,vss), v(pd_reset_n,vss))}
Bfb_pd  fb_pd    vss  V = {min(v(tap8,vss), v(pd_reset_n,vss))}

Cw_open_gate  open_gate  vss  {0.15f*cap_scale*wire_scale}
.ends first_edge_canceller

* ----------------------------------------------------------------------------
* tspc_divider.sp  Behavioural divide-by-four from two toggle flip-flops
* ----------------------------------------------------------------------------
.subckt tspc_divider ref reset_n clk_logic vdd vss

.model divider_adc  adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                              rise_delay=1p fall_delay=1p)
.model divider_flop d_dff(clk_delay=15p set_delay=15p reset_delay=15p
+                         rise_delay=1p fall_delay=1p ic=0)
.model divider_dac  dac_bridge(out_low=0 out_high={vdd}
+                              t_rise=15p t_fall=15p)

asense  [ref reset_n]  [ref_level reset_level]  divider_adc

* two divide-by-two stages, held low in reset
astage1 half_b    ref_level  NULL ~reset_level half    half_b    divider_flop
astage2 quarter_b half       NULL ~reset_level quarter quarter_b divider_flop

adrive  [quarter]  [clk_logic]  divider_dac
.ends tspc_divider

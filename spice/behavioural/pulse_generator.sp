* ----------------------------------------------------------------------------
* pulse_generator.sp  Behavioural AND of tap and delayed inverse
* ----------------------------------------------------------------------------
.subckt pulse_generator tap pulse vdd vss

.model pulse_adc   adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                             rise_delay=1p fall_delay=1p)
.model pulse_delay d_buffer(rise_delay=25p fall_delay=25p)
.model pulse_and   d_and(rise_delay=5p fall_delay=5p)
.model pulse_dac   dac_bridge(out_low=0 out_high={vdd}
+                             t_rise=8p t_fall=8p)

asense  [tap]                     [tap_level]    pulse_adc
adelay  tap_level                 tap_delayed    pulse_delay
agate   [tap_level ~tap_delayed]  pulse_level    pulse_and
adrive  [pulse_level]             [pulse]        pulse_dac
.ends pulse_generator

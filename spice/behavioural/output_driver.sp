* ----------------------------------------------------------------------------
* output_driver.sp  Behavioural enable latch and output gate
* ----------------------------------------------------------------------------
.subckt output_driver q enable ref_lost clk_out vdd vss

.model driver_adc   adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                              rise_delay=1p fall_delay=1p)
.model driver_latch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p
+                            reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model driver_and   d_and(rise_delay=10p fall_delay=10p)
.model driver_dac   dac_bridge(out_low=0 out_high={vdd}
+                              t_rise=12p t_fall=12p)

asense  [q enable ref_lost]  [q_level enable_level lost_level]  driver_adc

* enable latch, transparent while q is low
alatch  enable_level ~q_level NULL lost_level enabled enabled_b driver_latch

* output gate and buffer
agate   [q_level enabled ~lost_level]  clk_level  driver_and
adrive  [clk_level]                    [clk_out]  driver_dac
.ends output_driver

* ----------------------------------------------------------------------------
* set_reset_latch.sp  Behavioural set-reset latch with fourfold inputs
* ----------------------------------------------------------------------------
.subckt set_reset_latch set1 set2 set3 set4 reset1 reset2 reset3 reset4
+ clear_n q qb vdd vss

.model latch_adc   adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                             rise_delay=1p fall_delay=1p)
.model latch_or    d_or(rise_delay=5p fall_delay=5p)
.model latch_high  d_pullup(load=1f)
.model latch_core  d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p
+                            reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model latch_dac   dac_bridge(out_low=0 out_high={vdd}
+                             t_rise=10p t_fall=10p)

* inputs
asense  [set1 set2 set3 set4 reset1 reset2 reset3 reset4 clear_n]
+       [s1 s2 s3 s4 r1 r2 r3 r4 clear_level]  latch_adc

* any set, any reset
aset    [s1 s2 s3 s4]  set_any    latch_or
areset  [r1 r2 r3 r4]  reset_any  latch_or

* latch, cleared while clear_n is low
ahigh   always_high  latch_high
alatch  set_any reset_any always_high NULL ~clear_level q_level qb_level
+       latch_core

adrive  [q_level qb_level]  [q qb]  latch_dac
.ends set_reset_latch

* ----------------------------------------------------------------------------
* activity_detector.sp  Behavioural edge-reset ramp timer
* ----------------------------------------------------------------------------
.subckt activity_detector ref ref_lost vdd vss

.param icharge = 3.5u
.param ctimer  = 50f
.param rclear  = 100

.model activity_adc   adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                                rise_delay=1p fall_delay=1p)
.model activity_delay d_buffer(rise_delay=20p fall_delay=20p)
.model activity_xor   d_xor(rise_delay=5p fall_delay=5p)
.model activity_dac   dac_bridge(out_low=0 out_high={vdd}
+                                t_rise=5p t_fall=5p)
.model lost_dac       dac_bridge(out_low=0 out_high={vdd}
+                                t_rise=20p t_fall=20p)
.model clear_switch   sw(vt={vdd/2} vh=0 ron={rclear} roff=1e12)

* ----------------------------------------------------------------------------
* edge pulses
* ----------------------------------------------------------------------------
asense  [ref]                    [ref_level]  activity_adc
adelay  ref_level                ref_delayed  activity_delay
aedge   [ref_level ref_delayed]  edge_level   activity_xor
adrive  [edge_level]             [edge]       activity_dac

* ----------------------------------------------------------------------------
* timer
* ----------------------------------------------------------------------------
* The charge stops at vdd, so the operating point starts with ref_lost high
* and the first reference edge clears it.
Ctimer   timer  vss    {ctimer*cap_scale}
Bcharge  vss    timer  I = {v(vdd,timer) > 10m ? icharge : icharge*max(0, v(vdd,timer)/10m)}
Sclear   timer  vss    edge  vss  clear_switch

asample  [timer]       [lost_level]  activity_adc
aoutput  [lost_level]  [ref_lost]    lost_dac

Cw_edge   edge   vss  {0.15f*cap_scale*wire_scale}
Cw_timer  timer  vss  {0.15f*cap_scale*wire_scale}
.ends activity_detector

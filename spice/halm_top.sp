* ----------------------------------------------------------------------------
* halm_top.sp  Delay-locked clock multiplier, analog top level
* ----------------------------------------------------------------------------
.subckt halm_top ref_pad clk_out rst_n en coarse0 coarse1 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5
+ preset_mid preset_fast preset_slow pump_en arm out_en
+ clk_logic late window ref_lost drift_low drift_high vdd vss

* ----------------------------------------------------------------------------
* reference path
* ----------------------------------------------------------------------------
xreceiver  ref_pad ref vdd vss reference_receiver
xcanceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd vss first_edge_canceller
xactivity  ref ref_lost vdd vss activity_detector
xdivider   ref rst_n clk_logic vdd vss tspc_divider

* ----------------------------------------------------------------------------
* delay-locked loop
* ----------------------------------------------------------------------------
xline     line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+         vbn vbp band0 band1 band2 band3 vdd vss delay_line
xbias     vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5
+         vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd vss bias_generator
xdetector ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3 up upb dn dnb late window vdd vss phase_detector
xpump     up upb dn dnb vctrl vcp_n vcp_p pump_en preset_mid preset_fast preset_slow
+         vmid vlow vhigh vdd vss charge_pump
xloopcap  vctrl band0 band1 band2 band3 vss loop_capacitor
xmonitor  vctrl vqlow vqhigh drift_low drift_high vdd vss drift_monitor

* ----------------------------------------------------------------------------
* output path
* ----------------------------------------------------------------------------
xcombiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 arm q qb vdd vss edge_combiner
xdriver   q out_en ref_lost clk_out vdd vss output_driver

* tap 8 also drives pulse generator 8, so tap 0 gets an equal dummy load
xtap0load tap0 tap0_pulse vdd vss pulse_generator

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
Cw_ref_pad     ref_pad     vss {2.0f*cap_scale*wire_scale}
Cw_ref         ref         vss {2.0f*cap_scale*wire_scale}
Cw_line_in     line_in     vss {1.0f*cap_scale*wire_scale}
Cw_tap0        tap0        vss {1.0f*cap_scale*wire_scale}
Cw_tap1        tap1        vss {1.0f*cap_scale*wire_scale}
Cw_tap2        tap2        vss {1.0f*cap_scale*wire_scale}
Cw_tap3        tap3        vss {1.0f*cap_scale*wire_scale}
Cw_tap4        tap4        vss {1.0f*cap_scale*wire_scale}
Cw_tap5        tap5        vss {1.0f*cap_scale*wire_scale}
Cw_tap6        tap6        vss {1.0f*cap_scale*wire_scale}
Cw_tap7        tap7        vss {1.0f*cap_scale*wire_scale}
Cw_tap8        tap8        vss {1.0f*cap_scale*wire_scale}
Cw_ref_pd      ref_pd      vss {1.0f*cap_scale*wire_scale}
Cw_fb_pd       fb_pd       vss {1.0f*cap_scale*wire_scale}
Cw_vctrl       vctrl       vss {2.0f*cap_scale*wire_scale}
Cw_vbn         vbn         vss {2.0f*cap_scale*wire_scale}
Cw_vbp         vbp         vss {2.0f*cap_scale*wire_scale}
Cw_q           q           vss {1.0f*cap_scale*wire_scale}
Cw_clk_out     clk_out     vss {2.0f*cap_scale*wire_scale}

* logic to analog and back
Cw_rst_n       rst_n       vss {1.0f*cap_scale*wire_scale}
Cw_en          en          vss {1.0f*cap_scale*wire_scale}
Cw_coarse0     coarse0     vss {1.0f*cap_scale*wire_scale}
Cw_coarse1     coarse1     vss {1.0f*cap_scale*wire_scale}
Cw_band0       band0       vss {1.0f*cap_scale*wire_scale}
Cw_band1       band1       vss {1.0f*cap_scale*wire_scale}
Cw_band2       band2       vss {1.0f*cap_scale*wire_scale}
Cw_band3       band3       vss {1.0f*cap_scale*wire_scale}
Cw_fine0       fine0       vss {1.0f*cap_scale*wire_scale}
Cw_fine1       fine1       vss {1.0f*cap_scale*wire_scale}
Cw_fine2       fine2       vss {1.0f*cap_scale*wire_scale}
Cw_fine3       fine3       vss {1.0f*cap_scale*wire_scale}
Cw_fine4       fine4       vss {1.0f*cap_scale*wire_scale}
Cw_fine5       fine5       vss {1.0f*cap_scale*wire_scale}
Cw_preset_mid  preset_mid  vss {1.0f*cap_scale*wire_scale}
Cw_preset_fast preset_fast vss {1.0f*cap_scale*wire_scale}
Cw_preset_slow preset_slow vss {1.0f*cap_scale*wire_scale}
Cw_pump_en     pump_en     vss {1.0f*cap_scale*wire_scale}
Cw_arm         arm         vss {1.0f*cap_scale*wire_scale}
Cw_out_en      out_en      vss {1.0f*cap_scale*wire_scale}
Cw_clk_logic   clk_logic   vss {1.0f*cap_scale*wire_scale}
Cw_late        late        vss {1.0f*cap_scale*wire_scale}
Cw_window      window      vss {1.0f*cap_scale*wire_scale}
Cw_ref_lost    ref_lost    vss {1.0f*cap_scale*wire_scale}
Cw_drift_low   drift_low   vss {1.0f*cap_scale*wire_scale}
Cw_drift_high  drift_high  vss {1.0f*cap_scale*wire_scale}

* local nets between blocks
Cw_pd_reset_n  pd_reset_n  vss {0.15f*cap_scale*wire_scale}
Cw_up          up          vss {0.15f*cap_scale*wire_scale}
Cw_upb         upb         vss {0.15f*cap_scale*wire_scale}
Cw_dn          dn          vss {0.15f*cap_scale*wire_scale}
Cw_dnb         dnb         vss {0.15f*cap_scale*wire_scale}
Cw_vcp_n       vcp_n       vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p       vcp_p       vss {0.15f*cap_scale*wire_scale}
Cw_vmid        vmid        vss {0.15f*cap_scale*wire_scale}
Cw_vlow        vlow        vss {0.15f*cap_scale*wire_scale}
Cw_vhigh       vhigh       vss {0.15f*cap_scale*wire_scale}
Cw_vqlow       vqlow       vss {0.15f*cap_scale*wire_scale}
Cw_vqhigh      vqhigh      vss {0.15f*cap_scale*wire_scale}
Cw_qb          qb          vss {0.15f*cap_scale*wire_scale}
Cw_tap0_pulse  tap0_pulse  vss {0.15f*cap_scale*wire_scale}
.ends halm_top

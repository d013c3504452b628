First-edge canceller testbench: dropped edge, gate matching, clears
.include spice/first_edge_canceller.sp
.include spice/phase_detector.sp
.include spice/delay_cell.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param tref    = 833.33p
.param tarm    = 2n
.param tlost   = 9.5n
.param tfound  = 11.5n
.param tdisarm = 15.5n

Vdd    vdd   0 {vdd}
Vref   refs  0 PULSE(0 {vdd} 300p 30p 30p {tref/2-30p} {tref})
Rref   refs  ref 50
Varm   arms  0 PWL(0 0 {tarm} 0 {tarm+30p} {vdd} {tdisarm} {vdd} {tdisarm+30p} 0)
Rarm   arms  arm 50
Vlost  losts 0 PWL(0 0 {tlost} 0 {tlost+30p} {vdd} {tfound} {vdd} {tfound+30p} 0)
Rlost  losts ref_lost 50

* ----------------------------------------------------------------------------
* stand-in delay line, bench only
* ----------------------------------------------------------------------------
* Digital delays give tap 0 after 20 ps and tap 8 one period later, each
* restored by a two-inverter tap buffer. The period is split into four
* stages so that no stage delay exceeds a pulse width.
Aline   [line_in] [line_d]  line_adc
Adly0   line_d   tap0_d   dly20
Adly8a  line_d   tap8_d1  dlyq
Adly8b  tap8_d1  tap8_d2  dlyq
Adly8c  tap8_d2  tap8_d3  dlyq
Adly8d  tap8_d3  tap8_d4  dlyq
Adly8e  tap8_d4  tap8_d   dly20
Adac    [tap0_d tap8_d] [l0b l8b] line_dac
.model line_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dly20    d_buffer(rise_delay=20p fall_delay=20p)
.model dlyq     d_buffer(rise_delay={tref/4} fall_delay={tref/4})
.model line_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

xbuf0a l0b   t0m  vdd 0 first_edge_canceller_inv nfin_n=2 nfin_p=2
xbuf0b t0m   tap0 vdd 0 first_edge_canceller_inv nfin_n=2 nfin_p=2
xbuf8a l8b   t8m  vdd 0 first_edge_canceller_inv nfin_n=2 nfin_p=2
xbuf8b t8m   tap8 vdd 0 first_edge_canceller_inv nfin_n=2 nfin_p=2

* ----------------------------------------------------------------------------
* canceller and loads
* ----------------------------------------------------------------------------
xdut ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd 0 first_edge_canceller

* the detector is the real load of ref_pd, fb_pd and pd_reset_n
* Its starved limit and window stages are left unbiased, because only its
* input load and its state under reset matter here.
xdetector ref_pd fb_pd pd_reset_n 0 vdd 0 0 0 0 up upb dn dnb late window vdd 0 phase_detector

Cref    ref        0 {2.0f*cap_scale*wire_scale}
Carm    arm        0 {1.0f*cap_scale*wire_scale}
Clost   ref_lost   0 {1.0f*cap_scale*wire_scale}
Cline   line_in    0 {2.0f*cap_scale+1.0f*cap_scale*wire_scale}
Ctap0   tap0       0 {1.0f*cap_scale*wire_scale}
Ctap8   tap8       0 {1.0f*cap_scale*wire_scale}
Crefpd  ref_pd     0 {1.0f*cap_scale*wire_scale}
Cfbpd   fb_pd      0 {1.0f*cap_scale*wire_scale}
Creset  pd_reset_n 0 {0.15f*cap_scale*wire_scale}
Cup     up         0 {1.15f*cap_scale}
Cupb    upb        0 {1.15f*cap_scale}
Cdn     dn         0 {1.15f*cap_scale}
Cdnb    dnb        0 {1.15f*cap_scale}
Clate   late       0 {2.0f*cap_scale}
Cwin    window     0 {2.0f*cap_scale}
Ct0m    t0m        0 {0.15f*cap_scale*wire_scale}
Ct8m    t8m        0 {0.15f*cap_scale*wire_scale}

* The operating point fails to converge at ff (-40 C), so every run
* starts from zero with uic and the bench resets clear the state.
.option method=trap
.tran 2p 17.5n uic

.control
let vh = 0.5*@vdd[dc]
let tarm = 2e-9
let tfound = 11.5e-9
run

* ---------------------------------------------------------------- start-up
* tap-0 edges after each start that reach no ref_pd edge
foreach start 2e-9 11.5e-9
  meas tran first_ref_pd when v(ref_pd)=$&vh rise=1 td=$start
  meas tran first_fb_pd  when v(fb_pd)=$&vh  rise=1 td=$start
  let count = 0
  let k = 1
  while k <= 4
    meas tran tap0_rise when v(tap0)=$&vh rise=$&k td=$start
    if tap0_rise < first_ref_pd
      let count = count + 1
    end
    let k = k + 1
  end
  let dropped = count - 1
  let pairing = (first_fb_pd - first_ref_pd)*1e12
  echo "dropped_tap0_edges = $&dropped"
  echo "first_fb_pd_minus_first_ref_pd_ps = $&pairing"
  meas tran first_line_in_width trig v(line_in) val=$&vh rise=1 td=$start targ v(line_in) val=$&vh fall=1 td=$start
end

* ---------------------------------------------------------------- gate matching
* tap0 to ref_pd against tap8 to fb_pd, three cycles after enable
let k = 0
while k < 3
  let td = tarm + (4 + k)*833.33e-12
  meas tran tap0_r   when v(tap0)=$&vh   rise=1 td=$&td
  meas tran ref_pd_r when v(ref_pd)=$&vh rise=1 td=$&td
  meas tran tap8_r   when v(tap8)=$&vh   rise=1 td=$&td
  meas tran fb_pd_r  when v(fb_pd)=$&vh  rise=1 td=$&td
  meas tran tap0_f   when v(tap0)=$&vh   fall=1 td=$&td
  meas tran ref_pd_f when v(ref_pd)=$&vh fall=1 td=$&td
  meas tran tap8_f   when v(tap8)=$&vh   fall=1 td=$&td
  meas tran fb_pd_f  when v(fb_pd)=$&vh  fall=1 td=$&td
  let delay_ref = (ref_pd_r - tap0_r)*1e12
  let mismatch_rise = ((ref_pd_r - tap0_r) - (fb_pd_r - tap8_r))*1e12
  let mismatch_fall = ((ref_pd_f - tap0_f) - (fb_pd_f - tap8_f))*1e12
  echo "tap0_to_ref_pd_ps = $&delay_ref"
  echo "gate_mismatch_rise_ps = $&mismatch_rise"
  echo "gate_mismatch_fall_ps = $&mismatch_fall"
  let k = k + 1
end

* ---------------------------------------------------------------- clears
meas tran lost_line_in_max    max v(line_in)    from=9.7n  to=11.5n
meas tran lost_ref_pd_max     max v(ref_pd)     from=9.7n  to=11.5n
meas tran lost_fb_pd_max      max v(fb_pd)      from=9.7n  to=11.5n
meas tran lost_pd_reset_n_max max v(pd_reset_n) from=9.7n  to=11.5n
meas tran lost_up_max         max v(up)         from=9.7n  to=11.5n
meas tran lost_dn_max         max v(dn)         from=9.7n  to=11.5n
meas tran disarm_line_in_max    max v(line_in)    from=15.7n to=17.5n
meas tran disarm_ref_pd_max     max v(ref_pd)     from=15.7n to=17.5n
meas tran disarm_fb_pd_max      max v(fb_pd)      from=15.7n to=17.5n
meas tran disarm_pd_reset_n_max max v(pd_reset_n) from=15.7n to=17.5n
meas tran armed_pd_reset_n      find v(pd_reset_n) at=9.4n
* CPU time from the operating system; ngspice's rusage is wall-clock time here.
* The paths are those of signoff's run folders, build/signoff/NAME/spec/BENCH/CORNER
* and, for a planted fault, build/signoff/NAME/faults/FAULT/run/spec/BENCH/CORNER;
* the one that does not apply prints a 'cannot open' note and nothing else.
shell sh ../../../../../../scripts/ngspice_cpu.sh
shell sh ../../../../../../../../../scripts/ngspice_cpu.sh
.endc
.end

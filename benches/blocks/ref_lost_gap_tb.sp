Reference gap sweep: ref_lost and its receivers around the activity time-out
.include spice/activity_detector.sp
.include spice/first_edge_canceller.sp
.include spice/output_driver.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param tref   = 833.33p
.param tedge  = 30p
.param tstart = 1.5n
.param cycles = 6
.param gap    = 5n
.param rest   = 0

* The reference runs for six cycles, stops high (rest = 1) or low (rest = 0)
* and returns gap after its last edge. The last edge is a rise for a stop
* held high and a fall for one held low, and the return is the opposite edge.
.param tlast  = {tstart + (cycles - 1)*tref + tref/2 - rest*tref/2 + tedge/2}
.param tback  = {tlast + gap - tedge/2}

* the supply ramps because the operating point of the detector does not converge
Vdd    vdd   0 dc {vdd} pwl(0 0 1n {vdd})
Vrun   src   mid pulse({rest*vdd} {(1 - rest)*vdd} {tstart - rest*tref/2} {tedge} {tedge} {tref/2 - tedge} {tref} {cycles})
Vback  mid   0   pulse(0 {(1 - 2*rest)*vdd} {tback} {tedge} {tedge} {tref/2 - tedge} {tref})
Rref   src   ref 50
Varm   arm   0 dc {vdd} pwl(0 0 1n {vdd})
Ven    en    0 dc {vdd} pwl(0 0 1n {vdd})

* ----------------------------------------------------------------------------
* stand-in line and latch, bench only
* ----------------------------------------------------------------------------
* Digital delays give tap 0 after 20 ps, tap 8 one period later and q, the
* latch output, 100 ps after line_in, so the driver's synchroniser is clocked
* while the reference runs and rests low when it stops.
Aline   [line_in] [line_d]  line_adc
Adly0   line_d   tap0_d   dly20
Adly8a  line_d   tap8_d1  dlyq
Adly8b  tap8_d1  tap8_d2  dlyq
Adly8c  tap8_d2  tap8_d3  dlyq
Adly8d  tap8_d3  tap8_d4  dlyq
Adly8e  tap8_d4  tap8_d   dly20
Adlyq   line_d   q_d      dly100
Adac    [tap0_d tap8_d q_d] [tap0 tap8 q] line_dac
.model line_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dly20    d_buffer(rise_delay=20p fall_delay=20p)
.model dly100   d_buffer(rise_delay=100p fall_delay=100p)
.model dlyq     d_buffer(rise_delay={tref/4} fall_delay={tref/4})
.model line_dac dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)

* ----------------------------------------------------------------------------
* detector and the receivers of ref_lost
* ----------------------------------------------------------------------------
* The logic reads ref_lost through its sense bridge at vdd/2, which loads
* nothing, so it is judged on the ref_lost node itself.
xactivity  ref ref_lost vdd 0 activity_detector
xcanceller ref tap0 tap8 arm ref_lost line_in ref_pd fb_pd pd_reset_n vdd 0 first_edge_canceller
xdriver    q en ref_lost clk_out vdd 0 output_driver

Cref    ref        0 {2.0f*cap_scale*wire_scale}
Clost   ref_lost   0 {1.0f*cap_scale*wire_scale}
Cline   line_in    0 {2.0f*cap_scale+1.0f*cap_scale*wire_scale}
Ctap0   tap0       0 {1.0f*cap_scale*wire_scale}
Ctap8   tap8       0 {1.0f*cap_scale*wire_scale}
Crefpd  ref_pd     0 {1.0f*cap_scale+1.0f*cap_scale*wire_scale}
Cfbpd   fb_pd      0 {1.0f*cap_scale+1.0f*cap_scale*wire_scale}
Creset  pd_reset_n 0 {0.6f*cap_scale+0.15f*cap_scale*wire_scale}
Cq      q          0 {0.5f*cap_scale*wire_scale}
Cout    clk_out    0 {20f+2.0f*cap_scale*wire_scale}

.option method=trap

* ----------------------------------------------------------------------------
* sweep
* ----------------------------------------------------------------------------
* Each run reads, from the last edge to 0.3 ns after the return, whether
* ref_lost crossed vdd/2 (the logic's reset), whether the canceller's enable
* flop was cleared and whether the driver's synchroniser was cleared. The
* gap at which each receiver starts to see the loss is found by a coarse
* scan and then halved to 0.25 ps.
.control
* Bookkeeping lives in the const plot, which every plot can read; each run's
* readings are carried out of its own plot as strings before it is destroyed.
setplot const
let vh = 0.5*@vdd[dc]
let tref = 833.33e-12
let tstart = 1.5e-9
let cycles = 6
let tedge = 30e-12
let failures = 0
let step = 25e-12
let count = 11

foreach rest 0 1
  alterparam rest = $rest
  setplot const
  let tlast = tstart + (cycles - 1)*tref + tref/2 - $rest*tref/2 + tedge/2

  * time-out from a gap that never ends
  alterparam gap = 20n
  reset
  let tstop = tlast + 12e-9
  tran 2p $&tstop uic
  meas tran lost_at when v(ref_lost)=$&vh rise=1 td=$&tlast
  meas tran enable_before find v(xcanceller.enable) at=$&tlast
  meas tran sync_before   find v(xdriver.enable_sync) at=$&tlast
  set lost_at_text = "$&lost_at"
  set enable_text = "$&enable_before"
  set sync_text = "$&sync_before"
  setplot const
  destroy all
  let lost_at = $lost_at_text
  let timeout_ps = (lost_at - tlast)*1e12
  echo "rest $rest timeout_ps = $&timeout_ps"
  if ($enable_text lt vh) or ($sync_text lt vh)
    echo "rest $rest: the canceller or the driver was not enabled before the stop"
    let failures = failures + 1
  end

  * coarse scan from 200 ps short of the time-out to 50 ps past it, then
  * each receiver's flip halved down from its bracket
  let first = lost_at - tlast - 200e-12
  let seen = 0*unitvec(3*count)
  let flips = 0*unitvec(3)
  let low = 0*unitvec(3)
  let high = 0*unitvec(3)
  let index = 0
  let receiver = -1
  let bracketed = 0
  while receiver < 3
    if receiver < 0
      let trial = first + index*step
    else
      let trial = (low[receiver] + high[receiver])/2
    end
    alterparam gap = $&trial
    reset
    let tstop = tlast + trial + 1e-9
    let tread = tlast + trial + 0.3e-9
    tran 2p $&tstop uic
    meas tran lost_peak     max v(ref_lost)            from=$&tlast to=$&tread
    meas tran enable_lowest min v(xcanceller.enable)   from=$&tlast to=$&tread
    meas tran sync_lowest   min v(xdriver.enable_sync) from=$&tlast to=$&tread
    set peak_text = "$&lost_peak"
    set enable_text = "$&enable_lowest"
    set sync_text = "$&sync_lowest"
    setplot const
    destroy all
    let flag0 = $peak_text gt vh
    let flag1 = $enable_text lt vh
    let flag2 = $sync_text lt vh
    if receiver < 0
      let seen[3*index] = flag0
      let seen[3*index + 1] = flag1
      let seen[3*index + 2] = flag2
      let index = index + 1
      if index eq count
        * brackets from the coarse scan
        let which = 0
        while which < 3
          let position = 0
          while (position < count) and (seen[3*position + which] lt 0.5)
            let position = position + 1
          end
          if (position eq 0) or (position eq count)
            echo "rest $rest receiver $&which: no flip inside the coarse scan"
            let failures = failures + 1
            let low[which] = first
            let high[which] = first
          else
            let low[which] = first + (position - 1)*step
            let high[which] = first + position*step
          end
          let which = which + 1
        end
        let receiver = 0
      end
    else
      if receiver eq 0
        let flipped = flag0
      end
      if receiver eq 1
        let flipped = flag1
      end
      if receiver eq 2
        let flipped = flag2
      end
      if flipped
        let high[receiver] = trial
      else
        let low[receiver] = trial
      end
    end

    * next receiver once its bracket is 0.25 ps wide
    while (receiver ge 0) and (receiver < 3)
      if high[receiver] - low[receiver] > 0.25e-12
        break
      end
      let flips[receiver] = high[receiver]
      let receiver = receiver + 1
    end
  end

  let logic_ps = (flips[0] - lost_at + tlast)*1e12
  let canceller_ps = (flips[1] - lost_at + tlast)*1e12
  let driver_ps = (flips[2] - lost_at + tlast)*1e12
  let disagreement_ps = (maximum(flips) - minimum(flips))*1e12
  echo "rest $rest logic_flip_ps = $&logic_ps"
  echo "rest $rest canceller_flip_ps = $&canceller_ps"
  echo "rest $rest driver_flip_ps = $&driver_ps"
  echo "rest $rest disagreement_ps = $&disagreement_ps"
end
echo "sweep_failures = $&failures"
.endc
.end

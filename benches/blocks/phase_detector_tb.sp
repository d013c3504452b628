Phase detector testbench: pulse limit and window against the line delay
.include header.spice
.include spice/delay_cell.sp
.include spice/delay_line.sp
.include spice/bias_generator.sp
.include spice/phase_detector.sp

* ----------------------------------------------------------------------------
* settings
* ----------------------------------------------------------------------------
* fb_pd runs at a period longer by step, so the edge offset is start plus
* step times the cycle count. tline places the single line edge. Every edge
* corner lies on a whole picosecond, because half-picosecond breakpoints
* can stop ngspice with a time step too small.
.param tref     = 833p
.param thigh    = 386p
.param tfirst   = 800p
.param start    = 0
.param step     = 0
.param tassert  = 1u
.param tline    = 1u
.param tdetect  = 1u
.param vcontrol = 0.35
.param coarse   = 3
.param band     = 0

* ----------------------------------------------------------------------------
* supplies and codes
* ----------------------------------------------------------------------------
Vbias  vdd_bias  0 {vdd}
Vline  vdd_line  0 {vdd}
Vdet   vdd_det   0 {vdd}
Vctrl  vctrl     0 {vcontrol}
Ven    en        0 {vdd}
Vc0    c0s       0 {vdd*(coarse-2*floor(coarse/2))}
Vc1    c1s       0 {vdd*floor(coarse/2)}
Vb0    b0s       0 {vdd*(band-2*floor(band/2))}
Vb1    b1s       0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2s       0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3    b3s       0 {vdd*floor(band/8)}

* codes through a logic output resistance
Rc0    c0s       coarse0 1k
Rc1    c1s       coarse1 1k
Rb0    b0s       band0   1k
Rb1    b1s       band1   1k
Rb2    b2s       band2   1k
Rb3    b3s       band3   1k

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
Vls    lines     0 PULSE(0 {vdd} {tline} 25p 25p 3n 6n)
Vref   refs      0 PULSE(0 {vdd} {tdetect+tfirst} 30p 30p {thigh} {tref})
Vfb    fbs       0 PULSE(0 {vdd} {tdetect+tfirst+start} 30p 30p {thigh} {tref+step})
Vrst   rsts      0 PWL(0 0 100p 0 130p {vdd} {tassert} {vdd} {tassert+30p} 0)
Rls    lines     line_in    50
Rref   refs      ref_pd     50
Rfb    fbs       fb_pd      50
Rrst   rsts      pd_reset_n 50

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
xbias  vctrl en coarse0 coarse1 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd_bias 0 bias_generator
xline  line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+      vbn vbp band0 band1 band2 band3 vdd_line 0 delay_line
xdut   ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3
+      up upb dn dnb late window vdd_det 0 phase_detector

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* taps carry 1 fF of wire and about 1 fF of pulse generator gate
Ctap0  tap0       0 {2f*cap_scale}
Ctap1  tap1       0 {2f*cap_scale}
Ctap2  tap2       0 {2f*cap_scale}
Ctap3  tap3       0 {2f*cap_scale}
Ctap4  tap4       0 {2f*cap_scale}
Ctap5  tap5       0 {2f*cap_scale}
Ctap6  tap6       0 {2f*cap_scale}
Ctap7  tap7       0 {2f*cap_scale}
Ctap8  tap8       0 {2f*cap_scale}

* detector inputs carry their top-level wire, outputs the pump switch gates
Cref   ref_pd     0 {1.0f*cap_scale*wire_scale}
Cfb    fb_pd      0 {1.0f*cap_scale*wire_scale}
Crst   pd_reset_n 0 {0.15f*cap_scale*wire_scale}
Cup    up         0 {1.15f*cap_scale}
Cupb   upb        0 {1.15f*cap_scale}
Cdn    dn         0 {1.15f*cap_scale}
Cdnb   dnb        0 {1.15f*cap_scale}
Clate  late       0 {2.0f*cap_scale}
Cwin   window     0 {2.0f*cap_scale}

Cw_line_in line_in 0 {1f*cap_scale*wire_scale}
Cw_coarse0 coarse0 0 {1f*cap_scale*wire_scale}
Cw_coarse1 coarse1 0 {1f*cap_scale*wire_scale}
Cw_band0   band0   0 {1f*cap_scale*wire_scale}
Cw_band1   band1   0 {1f*cap_scale*wire_scale}
Cw_band2   band2   0 {1f*cap_scale*wire_scale}
Cw_band3   band3   0 {1f*cap_scale*wire_scale}
Cw_vctrl   vctrl   0 {2f*cap_scale*wire_scale}
Cw_vbn     vbn     0 {2f*cap_scale*wire_scale}
Cw_vbp     vbp     0 {2f*cap_scale*wire_scale}
Cw_vcp_n   vcp_n   0 {0.15f*cap_scale*wire_scale}
Cw_vcp_p   vcp_p   0 {0.15f*cap_scale*wire_scale}

* pump units as the charge pump mirrors them, drains held at vmid
Vsink  sink        0 0.35
Nsink  sink        vcp_n 0        0        nmos_lvt l=40n nfin=8 ; pump sink unit
Vsrc   source_unit 0 0.35
Nsrc   source_unit vcp_p vdd_bias vdd_bias pmos_lvt l=40n nfin=8 ; pump source unit

.option method=trap

.control
* ============================================================================
* operating point and levels
* ============================================================================
* Gmin and source stepping fail at ff (-40 C). Every corner therefore takes
* its operating point from a 10 ns transient with the supplies ramped over
* 3 ns.
optran 0 0 0 2p 10n 3n
op
let value = v(vdd_bias)
set supply = "$&value"
let value = v(vdd_bias)/2
set half = "$&value"
let value = v(vmid)
set vmid = "$&value"
echo "vlow = $&v(vlow)"
echo "vmid = $vmid"
echo "vhigh = $&v(vhigh)"
let value = 800e-12
set first = "$&value"

* ============================================================================
* coarse step, fastest first, whose band 15 reaches past 1.1 x 1250 ps
* ============================================================================
alterparam tline = 50p
alterparam band = 15
alterparam vcontrol = $vmid
set coarse = 0
foreach code 3 2 1 0
  if $coarse = 0
    alterparam coarse = $code
    reset
    tran 2p 3.4n 0 2p
    meas tran rise0 when v(tap0)=$half rise=1
    meas tran rise8 when v(tap8)=$half rise=1
    let delay = (rise8 - rise0)*1e12
    echo "scan coarse $code band 15 delay_ps = $&delay"
    if delay > 1375
      set coarse = $code
    end
  end
end
echo "coarse = $coarse"
alterparam coarse = $coarse
set delay15 = "$&delay"
alterparam band = 0
reset
tran 2p 3.4n 0 2p
meas tran rise0 when v(tap0)=$half rise=1
meas tran rise8 when v(tap8)=$half rise=1
let delay = (rise8 - rise0)*1e12
set delay0 = "$&delay"
echo "scan coarse $coarse band 0 delay_ps = $delay0"

* ============================================================================
* per reference period
* ============================================================================
set targets = ( 833.33 1000 1250 )
foreach target $targets

  * band by linear interpolation at vmid, then vctrl by secant steps
  let code = floor(15*($target - $delay0)/($delay15 - $delay0) + 0.5)
  if code < 0
    let code = 0
  end
  if code > 15
    let code = 15
  end
  set band = "$&code"
  alterparam band = $band
  alterparam tline = 50p
  alterparam tdetect = 1u
  set control = "$vmid"
  set fresh = 1
  foreach iteration 1 2 3 4
    alterparam vcontrol = $control
    reset
    tran 2p 3.4n 0 2p
    meas tran rise0 when v(tap0)=$half rise=1
    meas tran rise8 when v(tap8)=$half rise=1
    let delay = (rise8 - rise0)*1e12
    echo "search band $band vctrl $control delay_ps = $&delay"
    set delaynow = "$&delay"
    set measured = "$control"
    if $iteration < 4
      if $fresh = 1
        let next = $control - 0.05
        if delay > $target
          let next = $control + 0.05
        end
        set fresh = 0
      else
        let slope = ($delaynow - $previousdelay)/($control - $previous)
        let next = $control + ($target - $delaynow)/slope
      end
      if next < 0
        let next = 0
      end
      if next > $supply
        let next = $supply
      end
      set previous = "$control"
      set previousdelay = "$delaynow"
      set control = "$&next"
    end
  end
  set period = "$delaynow"
  let eighth = $period/8
  set eighth = "$&eighth"
  echo "setting T_ps = $period coarse $coarse band $band vctrl $measured target_ps = $target"
  alterparam vcontrol = $measured
  alterparam tline = 1u
  alterparam tdetect = 0
  let cycle = floor($target)*1e-12
  set cycle = "$&cycle"
  alterparam tref = $cycle
  let value = (floor($target/2) - 30)*1e-12
  alterparam thigh = $&value

  * ----------------------------------------------------------------- limit
  * fb_pd late and then early by 0.3 T, so up and then dn is cut off
  foreach sign 1 -1
    let offset = $sign*floor(0.3*$target)*1e-12
    alterparam start = $&offset
    alterparam step = 0
    alterparam tassert = 1u
    reset
    let tstop = $first + 3.5*$cycle
    tran 1p $&tstop
    let tk = $first + 2*$cycle - 100e-12
    if $sign = -1
      let tk = tk - 0.3*$cycle
    end
    meas tran upw trig v(up) val=$half td=$&tk rise=1 targ v(up) val=$half td=$&tk fall=1
    meas tran dnw trig v(dn) val=$half td=$&tk rise=1 targ v(dn) val=$half td=$&tk fall=1
    if $sign = 1
      let limit = upw*1e12
      set limitup = "$&limit"
    else
      let limit = dnw*1e12
      set limitdn = "$&limit"
    end
  end
  let ratio = $limitup/$eighth
  echo "limit_up_ps = $limitup"
  echo "limit_up_ratio = $&ratio"
  let ratio = $limitdn/$eighth
  echo "limit_dn_ps = $limitdn"
  echo "limit_dn_ratio = $&ratio"

  * ----------------------------------------------------------------- window
  * outward from 0 ps in 1 ps steps, so both flips are approached from inside
  set latelist = ( )
  foreach direction 1 -1
    alterparam start = 0
    let value = $direction*1e-12
    alterparam step = $&value
    reset
    let tstop = $first + 26.5*$cycle
    tran 1p $&tstop
    set flip = 1000
    let k = 0
    while k < 26
      let tk = $first + k*$cycle - 100e-12
      let ts = $first + k*$cycle + 0.5*$cycle
      meas tran latek find v(late) at=$&ts
      meas tran wink find v(window) at=$&ts
      let off = $direction*k
      let latev = latek/$supply
      let winv = wink/$supply
      if $flip = 1000
        if winv < 0.5
          let value = off - $direction*0.5
          set flip = "$&value"
        end
      end
      set latelist = ( $latelist $&off $&latev )
      if k = 0
        meas tran upw trig v(up) val=$half td=$&tk rise=1 targ v(up) val=$half td=$&tk fall=1
        meas tran dnw trig v(dn) val=$half td=$&tk rise=1 targ v(dn) val=$half td=$&tk fall=1
        let overlap = max(upw, dnw)*1e12
        if $direction = 1
          echo "overlap_ps = $&overlap"
          let tb = $first + 2*$cycle
          let te = $first + 10*$cycle
          meas tran current avg i(vdet) from=$&tb to=$&te
          let power = -current*$supply*1e6
          echo "power_uw = $&power"
        end
      end
      let k = k + 1
    end
    if $direction = 1
      echo "window_flip_pos_ps = $flip"
      set flippos = "$flip"
    else
      echo "window_flip_neg_ps = $flip"
      set flipneg = "$flip"
    end
  end

  * late threshold, midway between the last offset read 0 and the first read 1
  let below = -100
  let above = 100
  set parity = 0
  foreach item $latelist
    if $parity = 0
      set offset = "$item"
      set parity = 1
    else
      if $item < 0.5
        if $offset > below
          let below = $offset
        end
      else
        if $offset < above
          let above = $offset
        end
      end
      set parity = 0
    end
  end
  let dlate = (below + above)/2
  echo "late_zero_max_ps = $&below"
  echo "late_one_min_ps = $&above"
  echo "d_late_ps = $&dlate"

  * ----------------------------------------------------------------- reset
  * late and window high at +6 ps, then pd_reset_n low for three cycles
  alterparam start = 6e-12
  alterparam step = 0
  let value = $first + 4*$cycle
  alterparam tassert = $&value
  reset
  let tstop = $first + 7.5*$cycle
  tran 1p $&tstop
  let tb = $first + 3.5*$cycle
  meas tran late_before find v(late) at=$&tb
  meas tran window_before find v(window) at=$&tb
  let tb = $first + 4.5*$cycle
  let te = $first + 7.5*$cycle
  meas tran late_reset max v(late) from=$&tb to=$&te
  meas tran window_reset max v(window) from=$&tb to=$&te
  meas tran up_reset max v(up) from=$&tb to=$&te
  meas tran dn_reset max v(dn) from=$&tb to=$&te
  echo "late_before_reset_v = $&late_before"
  echo "window_before_reset_v = $&window_before"
  echo "late_in_reset_max_v = $&late_reset"
  echo "window_in_reset_max_v = $&window_reset"
  echo "up_in_reset_max_v = $&up_reset"
  echo "dn_in_reset_max_v = $&dn_reset"
  alterparam tassert = 1u
end
rusage totalcputime
.endc
.end

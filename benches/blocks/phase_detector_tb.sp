Phase detector testbench: pump pulses, overlap, sign and window against edge offset
.include header.spice
.include spice/phase_detector.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* fb_pd runs at a period longer by step, so the edge offset grows by step
* every cycle from start; the sweep is rerun with other start and step values
.param tref   = 833.33p
.param tfirst = 400p
.param start  = -150p
.param step   = 10p
.param trelease = 100p
.param tassert  = 27n

Vdd    vdd   0 {vdd}
Vref   refs  0 PULSE(0 {vdd} {tfirst} 30p 30p {tref/2-30p} {tref})
Vfb    fbs   0 PULSE(0 {vdd} {tfirst+start} 30p 30p {tref/2-30p} {tref+step})
Vrst   rsts  0 PWL(0 0 {trelease} 0 {trelease+30p} {vdd} {tassert} {vdd} {tassert+30p} 0)
Rref   refs  ref_pd     50
Rfb    fbs   fb_pd      50
Rrst   rsts  pd_reset_n 50

* ----------------------------------------------------------------------------
* detector and loads
* ----------------------------------------------------------------------------
xdut ref_pd fb_pd pd_reset_n up upb dn dnb late window vdd 0 phase_detector

* inputs carry their top-level wire, outputs the pump switch gates
Cref   ref_pd     0 {1.0f*cap_scale*wire_scale}
Cfb    fb_pd      0 {1.0f*cap_scale*wire_scale}
Crst   pd_reset_n 0 {0.15f*cap_scale*wire_scale}
Cup    up         0 {1.15f*cap_scale}
Cupb   upb        0 {1.15f*cap_scale}
Cdn    dn         0 {1.15f*cap_scale}
Cdnb   dnb        0 {1.15f*cap_scale}
Clate  late       0 {2.0f*cap_scale}
Cwin   window     0 {2.0f*cap_scale}

* The operating point fails to converge at ff (-40 C), so every run
* starts from zero with uic and the bench resets clear the state.
.option method=trap
.tran 1p 10n uic

.control
* constants made before the first analysis stay visible in every plot
let vh = 0.5*@vdd[dc]
let tref = 833.33e-12
let tfirst = 400e-12

* ---------------------------------------------------------------- coarse sweep
* offset -150 ps to +150 ps in 10 ps steps, then pd_reset_n low for 3 cycles
alterparam start = -150p
alterparam step = 10p
alterparam tassert = 26.5n
reset
tran 1p 29.5n uic
let ncoarse = 31
let offc = vector(ncoarse)
let diffc = vector(ncoarse)
let k = 0
while k < ncoarse
  let tk = tfirst + k*tref - 200e-12
  meas tran upw trig v(up) val=$&vh td=$&tk rise=1 targ v(up) val=$&vh td=$&tk fall=1
  meas tran dnw trig v(dn) val=$&vh td=$&tk rise=1 targ v(dn) val=$&vh td=$&tk fall=1
  let off = -150 + 10*k
  let diff = (upw - dnw)*1e12
  let offc[k] = off
  let diffc[k] = diff
  echo "sweep offset_ps = $&off up_minus_dn_ps = $&diff"
  let k = k + 1
end
let slope = (diffc[18] - diffc[12])/60
echo "slope_ps_per_ps = $&slope"
let cutoff_pos = diffc[30]
let cutoff_neg = diffc[0]
echo "limited_diff_pos_ps = $&cutoff_pos"
echo "limited_diff_neg_ps = $&cutoff_neg"

* reset holds everything low while edges keep coming
meas tran reset_up_max     max v(up)     from=26.7n to=29.5n
meas tran reset_dn_max     max v(dn)     from=26.7n to=29.5n
meas tran reset_late_max   max v(late)   from=26.7n to=29.5n
meas tran reset_window_max max v(window) from=26.7n to=29.5n
meas tran late_before_reset find v(late) at=26.4n

* ---------------------------------------------------------------- fine sweeps
* offset from 0 ps outward to +24 ps, then to -24 ps, in 1 ps steps, so
* that both window flips are approached from inside
alterparam tassert = 100n
alterparam start = 0
foreach direction 1 -1
  if $direction = 1
    alterparam step = 1p
  else
    alterparam step = -1p
  end
  reset
  tran 1p 21.5n uic
  let nfine = 25
  let flip = 0
  let k = 0
  while k < nfine
    let tk = tfirst + k*tref - 200e-12
    let ts = tfirst + k*tref + 500e-12
    meas tran upw trig v(up) val=$&vh td=$&tk rise=1 targ v(up) val=$&vh td=$&tk fall=1
    meas tran dnw trig v(dn) val=$&vh td=$&tk rise=1 targ v(dn) val=$&vh td=$&tk fall=1
    meas tran latek find v(late) at=$&ts
    meas tran wink find v(window) at=$&ts
    let off = $direction*k
    let diff = (upw - dnw)*1e12
    let latev = latek/@vdd[dc]
    let winv = wink/@vdd[dc]
    echo "fine offset_ps = $&off up_minus_dn_ps = $&diff late = $&latev window = $&winv"
    if flip = 0
      if winv < 0.5
        let flip = off - $direction*0.5
      end
    end
    if k = 5
      echo "late_at_$&off = $&latev"
    end
    if k = 0
      if off > -0.5
        let overlap = dnw*1e12
        echo "overlap_zero_offset_ps = $&overlap"
        meas tran up_mid when v(up)=$&vh td=$&tk rise=1
        meas tran dn_mid when v(dn)=$&vh td=$&tk rise=1
        meas tran cross_up when v(up)=v(upb) td=$&tk rise=1
        meas tran cross_dn when v(dn)=v(dnb) td=$&tk rise=1
        let skew_up = (cross_up - up_mid)*1e12
        let skew_dn = (cross_dn - dn_mid)*1e12
        echo "complement_cross_minus_mid_up_ps = $&skew_up"
        echo "complement_cross_minus_mid_dn_ps = $&skew_dn"
      end
    end
    let k = k + 1
  end
  echo "window_flip_ps = $&flip"
end
.endc
.end

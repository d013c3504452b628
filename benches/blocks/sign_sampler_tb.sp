Sign sampler testbench: flip point of late against the edge offset
.include header.spice
.include spice/delay_cell.sp
.include spice/bias_generator.sp
.include spice/phase_detector.sp

* ----------------------------------------------------------------------------
* settings
* ----------------------------------------------------------------------------
* fb_pd runs at a period longer than ref_pd by step, so comparison k sees
* tap 8 late by first + k*step. Every edge corner lies on a whole picosecond.
.param tref     = 600p
.param first    = -8p
.param step     = 1p
.param tstart   = 3n
.param coarse   = 3
.param band     = 8

* ----------------------------------------------------------------------------
* supplies, bias and codes
* ----------------------------------------------------------------------------
Vdd    vdd       0 {vdd}
Vctrl  vctrl     0 {vdd/2}
Ven    en        0 {vdd}
Vc0    c0s       0 {vdd*(coarse-2*floor(coarse/2))}
Vc1    c1s       0 {vdd*floor(coarse/2)}
Vb0    b0s       0 {vdd*(band-2*floor(band/2))}
Vb1    b1s       0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2s       0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3    b3s       0 {vdd*floor(band/8)}
Rc0    c0s       coarse0 1k
Rc1    c1s       coarse1 1k
Rb0    b0s       band0   1k
Rb1    b1s       band1   1k
Rb2    b2s       band2   1k
Rb3    b3s       band3   1k

xbias  vctrl en coarse0 coarse1 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* the canceller's gates drive ref_pd and fb_pd through about 1 kohm
Vref   refs      0 PULSE(0 {vdd} {tstart} 20p 20p 250p {tref})
Vfb    fbs       0 PULSE(0 {vdd} {tstart+first} 20p 20p 250p {tref+step})
Vrst   rsts      0 PWL(0 0 1n 0 1.02n {vdd})
Rref   refs      ref_pd     1k
Rfb    fbs       fb_pd      1k
Rrst   rsts      pd_reset_n 50

xdut   ref_pd fb_pd pd_reset_n vbn vbp band0 band1 band2 band3
+      up upb dn dnb late window vdd 0 phase_detector

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
Cref   ref_pd     0 {1.0f*cap_scale*wire_scale}
Cfb    fb_pd      0 {1.0f*cap_scale*wire_scale}
Crst   pd_reset_n 0 {0.15f*cap_scale*wire_scale}
Cup    up         0 {1.15f*cap_scale}
Cupb   upb        0 {1.15f*cap_scale}
Cdn    dn         0 {1.15f*cap_scale}
Cdnb   dnb        0 {1.15f*cap_scale}
Clate  late       0 {2.0f*cap_scale}
Cwin   window     0 {2.0f*cap_scale}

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

.option method=trap

.control
* Gmin and source stepping fail at ff (-40 C), so the operating point comes
* from a transient with the supply ramped.
optran 0 0 0 2p 10n 3n
op
let value = v(vdd)
set supply = "$&value"
echo "vbn = $&v(vbn)"
echo "vbp = $&v(vbp)"

* ============================================================================
* offsets from -8 to +17 ps, rising and then falling
* ============================================================================
* The slave's keeper holds the last reading, so each sweep direction gives its
* own flip point. Rising, every comparison near the flip follows one read 0,
* as the first samples of a search trial do after the clear.
foreach direction 1 -1
  if $direction = 1
    alterparam first = -8p
    alterparam step = 1p
    set name = "rising"
  else
    alterparam first = 17p
    alterparam step = -1p
    set name = "falling"
  end
  reset
  tran 1p 18.6n 0 2p

  * vectors made before the transient stay in the operating point's plot
  let count = 26
  let below = -100
  let above = 100
  let flips = 0
  let previous = -1
  let k = 0
  while k < count
    let ts = 3n + k*600p + 360p
    meas tran latek find v(late) at=$&ts
    let offset = -8 + k
    if $direction = -1
      let offset = 17 - k
    end
    let level = latek/$supply
    if level > 0.2
      if level < 0.8
        echo "late_between_levels at $&offset ps"
        let flips = flips + 10
      end
    end
    let bit = 0
    if level >= 0.5
      let bit = 1
    end
    echo "$name offset_ps = $&offset late = $&bit"
    if previous >= 0
      if bit <> previous
        let flips = flips + 1
      end
    end
    let previous = bit
    if bit = 0
      if offset > below
        let below = offset
      end
    else
      if offset < above
        let above = offset
      end
    end
    let k = k + 1
  end
  let flip = (below + above)/2
  echo "late_flips_$name = $&flips"
  echo "late_zero_max_ps_$name = $&below"
  echo "late_one_min_ps_$name = $&above"
  echo "d_late_ps_$name = $&flip"
end
rusage totalcputime
.endc
.end

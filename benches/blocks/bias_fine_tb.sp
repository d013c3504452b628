Bias generator fine step: time constant of the line current after one code
.include header.spice
.include spice/bias_generator.sp
* Gear integration: with trap and steps of 0.5 to 10 ns, the leg of a bit that
* turned on stayed near vss after the edge at ff, c = 3, where a 10 ps step
* limit shows it at vdd at once.
.option method=gear

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------
* The code moves at 20 ns with 20 ps edges between 31 and 32, the carry
* through every bit.
Vsupply  vdd      0 {vdd}
Vctrl    vctrl    0 {vdd/2}
Ven      en       0 {vdd}
Vcoarse0 coarse0  0 0
Vcoarse1 coarse1  0 0
Vfine0   fine0    0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vfine1   fine1    0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vfine2   fine2    0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vfine3   fine3    0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vfine4   fine4    0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Vfine5   fine5    0 pwl(0 0 20n 0 20.02n {vdd})

xbias vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5 vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
Cw_vctrl vctrl 0 {2f*cap_scale*wire_scale}
Cw_vbn   vbn   0 {2f*cap_scale*wire_scale}
Cw_vbp   vbp   0 {2f*cap_scale*wire_scale}
Cw_vcp_n vcp_n 0 {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p 0 {0.15f*cap_scale*wire_scale}

* line starvers, drains at vmid, for the line current
Vstn   starve_n 0 {vdd/2}
Nstn   starve_n vbn 0   0   nmos_lvt l=40n nfin=192 ; line nmos starver
Vstp   starve_p 0 {vdd/2}
Nstp   starve_p vbp vdd vdd pmos_lvt l=40n nfin=288 ; line pmos starver

.control
* ----------------------------------------------------------------------------
* one code up (31 to 32) and down (32 to 31), slowest and fastest coarse step
* ----------------------------------------------------------------------------
* The run lasts seven of the longest time constants, so the final value is
* within 0.1% of the step.
let supply = @vsupply[dc]
foreach code 0 3
  let code = $code
  let value = (code - 2*floor(code/2))*supply
  alter vcoarse0 = $&value
  let value = floor(code/2)*supply
  alter vcoarse1 = $&value
  foreach sense 1 0
    if $sense > 0
      set direction = up
    else
      set direction = down
    end
    let low = $sense*supply
    let high = supply - low
    set low = "$&low"
    set high = "$&high"
    foreach bit 0 1 2 3 4
      alter @vfine{$bit}[pwl] = [ 0 $low 20n $low 20.02n $high ]
    end
    alter @vfine5[pwl] = [ 0 $high 20n $high 20.02n $low ]
    tran 0.5n 2.3u 0 0.5n
    foreach probe vstn vstp
      meas tran first find i($probe) at=19n
      meas tran last find i($probe) at=2.29u
      let share = (i($probe) - first)/(last - first)
      let after = time gt 20.02n
      let reached = (share gt 0.632)*after
      let tau = (vecmin(time + (1 - reached)*1) - 20.01n)*1e9
      let reached = (share gt 0.865)*after
      let two_tau = (vecmin(time + (1 - reached)*1) - 20.01n)*1e9
      let shape = two_tau/tau
      let wrong = vecmax(-share*after)*100
      let over = vecmax((share - 1)*after)*100
      let step = (abs(last) - abs(first))/abs(first)*100
      echo "fine_step_pct_c{$code}_{$direction}_$probe = $&step"
      echo "fine_tau_ns_c{$code}_{$direction}_$probe = $&tau"
      echo "fine_shape_c{$code}_{$direction}_$probe = $&shape"
      echo "fine_wrong_way_pct_c{$code}_{$direction}_$probe = $&wrong"
      echo "fine_overshoot_pct_c{$code}_{$direction}_$probe = $&over"
    end
  end
end
rusage totalcputime
.endc
.end

Bias generator start-up, bias lag and preset levels, loaded by the whole line
.include header.spice
.include spice/delay_cell.sp
.include spice/delay_line.sp
.include spice/bias_generator.sp
.option method=trap

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------
Vsupply  vdd      0 pwl(0 0 1n 0 1.2n {vdd})
Vctrl    vctrl    0 pwl(0 0.35 1n 0.35)
Ven      en       0 pwl(0 {vdd} 1n {vdd})
Vcoarse0 coarse0  0 {vdd}
Vcoarse1 coarse1  0 {vdd}
Vline_in line_in  0 0
Vband0   band0    0 0
Vband1   band1    0 0
Vband2   band2    0 0
Vband3   band3    0 0

* ----------------------------------------------------------------------------
* blocks and loads
* ----------------------------------------------------------------------------
xbias vctrl en coarse0 coarse1 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+     vbn vbp band0 band1 band2 band3 vdd 0 delay_line

* detector starver and pump mirror gates on the bias nets
Ndetector rail_detector vbp vdd vdd pmos_lvt l=40n nfin=36 ; detector starver
Vdetector rail_detector 0 0.35
Npumpn    pump_n vcp_n 0   0   nmos_lvt l=40n nfin=72 ; pump sink gates, nine units
Vpumpn    pump_n 0 0.35
Npumpp    pump_p vcp_p vdd vdd pmos_lvt l=40n nfin=40 ; pump source gates, five units
Vpumpp    pump_p 0 0.35

* replica starvers, drains at vmid, for the current the line sees
Nrepn     rep_n  vbn   0   0   nmos_lvt l=40n nfin=192 ; line nmos starver
Vrepn     rep_n  0 0.35
Nrepp     rep_p  vbp   vdd vdd pmos_lvt l=40n nfin=288 ; line pmos starver
Vrepp     rep_p  0 0.35

Cw_vctrl vctrl 0 {2f*cap_scale*wire_scale}
Cw_vbn   vbn   0 {2f*cap_scale*wire_scale}
Cw_vbp   vbp   0 {2f*cap_scale*wire_scale}
Cw_vcp_n vcp_n 0 {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p 0 {0.15f*cap_scale*wire_scale}

* loop capacitor held at a rail, then preset through the pump's switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vrail    rail  0 0
Vhold    hold  0 pwl(0 1 2n 1 2.01n 0)
Shold    loop  rail  hold 0 preset_switch
Cloop    loop  0 {1.2p*cap_scale}
Rswitch  loop  level_in {400*res_scale}
Vgo_vlow  go_vlow  0 pwl(0 0 1n 0)
Vgo_vmid  go_vmid  0 pwl(0 0 1n 0)
Vgo_vhigh go_vhigh 0 pwl(0 0 1n 0)
Sgo_vlow  level_in vlow  go_vlow  0 preset_switch
Sgo_vmid  level_in vmid  go_vmid  0 preset_switch
Sgo_vhigh level_in vhigh go_vhigh 0 preset_switch
Cw_loop  loop  0 {2f*cap_scale*wire_scale}

* test currents into the levels
Itest_vlow  0 vlow  pwl(0 0 1n 0)
Itest_vmid  0 vmid  pwl(0 0 1n 0)
Itest_vhigh 0 vhigh pwl(0 0 1n 0)

.control
* The DC solver fails from zero volts below about -20 C at ss. A failed
* operating point is then taken from a 10 ns transient with every source
* ramped from 0 V over 3 ns. Where Newton, gmin or source stepping
* converge, this changes nothing. Note that the RC at the fine code's kref
* node (about 0.4 us) is still settling at the end of the ramp, so a run
* that starts from it reads the line too fast. A 5 us ramp with a 0.5 ns
* step failed with the time step too small.
optran 1 1 1 10p 10n 3n

* ----------------------------------------------------------------------------
* settling after power-up, every coarse step
* ----------------------------------------------------------------------------
foreach code 0 1 2 3
  let code = $code
  let value = (code - 2*floor(code/2))*0.7
  alter vcoarse0 = $&value
  let value = floor(code/2)*0.7
  alter vcoarse1 = $&value
  tran 2p 21n 0 2p
  foreach node vbn vbp vcp_n vcp_p
    meas tran final find v($node) at=20.9n
    let late = (abs(v($node) - final) gt 0.01*abs(final)) * time
    let settle = vecmax(late) - 1.2n
    echo "power_up_settle_c{$code}_$node = $&settle"
  end
end
meas tran value find v(vdd) at=20.9n
set supply = "$&value"
echo "supply = $supply"

* ----------------------------------------------------------------------------
* ladder levels and Thevenin resistance
* ----------------------------------------------------------------------------
* 10 uA steps into each level in turn, inside one transient, because a fresh
* operating point of the loaded ladder does not always converge
alter @vsupply[pwl] = [ 0 $supply 1n $supply ]
alter @itest_vlow[pwl]  = [ 0 0 2n 0 2.01n 10u ]
alter @itest_vmid[pwl]  = [ 0 0 4n 0 4.01n 10u ]
alter @itest_vhigh[pwl] = [ 0 0 6n 0 6.01n 10u ]
tran 5p 8n 0 20p
set start = 1.9n
foreach node vlow vmid vhigh
  meas tran level find v($node) at=1.9n
  echo "level_$node = $&level"
  meas tran before find v($node) at=$start
  let value = $start + 2n
  set start = "$&value"
  meas tran after find v($node) at=$start
  let value = (after - before)/10u
  echo "thevenin_ohm_$node = $&value"
end
alter @itest_vlow[pwl]  = [ 0 0 1n 0 ]
alter @itest_vmid[pwl]  = [ 0 0 1n 0 ]
alter @itest_vhigh[pwl] = [ 0 0 1n 0 ]

* ----------------------------------------------------------------------------
* settling after en rises, slowest and fastest coarse step
* ----------------------------------------------------------------------------
* en falls at 1 ns and rises again at 11 ns, because an operating point with
* the bias off and the line's nodes floating does not always converge. A step
* limit of 2 ps is needed in these runs and at power-up: with 20 ps they stop
* with a time step too small soon after the bias turns on.
foreach code 0 3
  let code = $code
  let value = (code - 2*floor(code/2))*$supply
  alter vcoarse0 = $&value
  let value = floor(code/2)*$supply
  alter vcoarse1 = $&value
  alter @ven[pwl] = [ 0 $supply 1n $supply 1.1n 0 11n 0 11.1n $supply ]
  tran 2p 31n 0 2p
  foreach node vbn vbp vcp_n vcp_p
    meas tran low find v($node) at=10.9n
    meas tran final find v($node) at=30.9n
    let late = (abs(v($node) - final) gt 0.01*abs(final)) * time
    let settle = vecmax(late) - 11.1n
    echo "enable_settle_c{$code}_$node = $&settle"
    echo "disabled_c{$code}_$node = $&low"
  end
end
alter @ven[pwl] = [ 0 $supply 1n $supply ]

* ----------------------------------------------------------------------------
* bias lag behind a 20 mV vctrl step at vmid, every coarse step
* ----------------------------------------------------------------------------
op
let low = v(vmid) - 0.01
let high = v(vmid) + 0.01
set low = "$&low"
set high = "$&high"
foreach code 0 1 2 3
  let code = $code
  let value = (code - 2*floor(code/2))*$supply
  alter vcoarse0 = $&value
  let value = floor(code/2)*$supply
  alter vcoarse1 = $&value
  alter @vctrl[pwl] = [ 0 $low 2n $low 2.005n $high ]
  tran 2p 8n 0 10p
  foreach probe vrepn vrepp
    meas tran first find i($probe) at=1.9n
    meas tran last find i($probe) at=7.9n
    let share = (i($probe) - first)/(last - first)
    let reached = (share gt 0.632)*(time gt 2n)
    let tau = vecmin(time + (1 - reached)*1) - 2.0025n
    echo "tau_b_c{$code}_$probe = $&tau"
    let reached = (share gt 0.865)*(time gt 2n)
    let tau = vecmin(time + (1 - reached)*1) - 2.0025n
    echo "two_tau_c{$code}_$probe = $&tau"
  end
end
alter @vctrl[pwl] = [ 0 $low 1n $low ]

* ----------------------------------------------------------------------------
* preset of the loop capacitor from either rail
* ----------------------------------------------------------------------------
foreach node vlow vmid vhigh
  foreach rail 0 $supply
    alter vrail = $rail
    alter @vgo_{$node}[pwl] = [ 0 0 2n 0 2.01n 1 ]
    tran 5p 14n 0 20p
    meas tran target find v($node) at=13.9n
    let late = (abs(v(loop) - target) gt 0.002) * time
    let settle = vecmax(late) - 2.005n
    echo "preset_settle_{$node}_from_$rail = $&settle"
  end
  alter @vgo_{$node}[pwl] = [ 0 0 1n 0 ]
end
rusage time
.endc
.end

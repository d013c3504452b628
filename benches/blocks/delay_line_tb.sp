Delay line with bias generator, tap 0 to tap 8 delay over bands and control
.include header.spice
.include spice/delay_cell.sp
.include spice/delay_line.sp
.include spice/bias_generator.sp
.option method=trap

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------
Vline  vdd_line 0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vctrl  vctrl    0 0.35
Ven    en       0 {vdd}
Vcoarse0 coarse0 0 {vdd}
Vcoarse1 coarse1 0 {vdd}
Vband0 band0    0 0
Vband1 band1    0 0
Vband2 band2    0 0
Vband3 band3    0 0

* line input through 50 ohm with 25 ps edges
Vsource source 0 pulse(0 {vdd} 50p 25p 25p 3n 6n)
Rsource source line_in 50

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+     vbn vbp band0 band1 band2 band3 vdd_line 0 delay_line
xbias vctrl en coarse0 coarse1 0 0 0 0 0 vdd vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd_bias 0 bias_generator

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* each tap sees 1 fF of wire and about 1 fF of pulse generator gate
Ctap0 tap0 0 {2f*cap_scale}
Ctap1 tap1 0 {2f*cap_scale}
Ctap2 tap2 0 {2f*cap_scale}
Ctap3 tap3 0 {2f*cap_scale}
Ctap4 tap4 0 {2f*cap_scale}
Ctap5 tap5 0 {2f*cap_scale}
Ctap6 tap6 0 {2f*cap_scale}
Ctap7 tap7 0 {2f*cap_scale}
Ctap8 tap8 0 {2f*cap_scale}

Cw_line_in line_in 0 {1f*cap_scale*wire_scale}
Cw_vctrl   vctrl   0 {2f*cap_scale*wire_scale}
Cw_vbn     vbn     0 {2f*cap_scale*wire_scale}
Cw_vbp     vbp     0 {2f*cap_scale*wire_scale}
Cw_vcp_n   vcp_n   0 {0.15f*cap_scale*wire_scale}
Cw_vcp_p   vcp_p   0 {0.15f*cap_scale*wire_scale}

* pump units as the charge pump mirrors them, drains held at vmid
Vsink  sink   0 0.35
Nsink  sink   vcp_n 0        0        nmos_lvt l=40n nfin=8 ; pump sink unit
Vsrc   source_unit 0 0.35
Nsrc   source_unit vcp_p vdd_bias vdd_bias pmos_lvt l=40n nfin=8 ; pump source unit

.control
* The DC solver fails from zero volts below about -20 C at ss. A failed
* operating point is then taken from a 10 ns transient with every source
* ramped from 0 V over 3 ns. Where Newton, gmin or source stepping
* converge, this changes nothing. Note that the RC at the fine code's kref
* node (about 0.4 us) is still settling at the end of the ramp, so a run
* that starts from it reads the line too fast. A 5 us ramp with a 0.5 ns
* step failed with the time step too small.
optran 1 1 1 10p 10n 3n

set bandlist = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
if $?quick
  set bandlist = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
end

* ladder outputs
op
let value = v(vdd_line)
set supply = "$&value"
let value = v(vdd_line)/2
set half = "$&value"
let value = v(vlow)
set vlow = "$&value"
let value = v(vmid)
set vmid = "$&value"
let value = v(vhigh)
set vhigh = "$&value"
alter vsink = $vmid
alter vsrc  = $vmid
echo "vlow = $vlow"
echo "vmid = $vmid"
echo "vhigh = $vhigh"

* tap 0 to tap 8 delay, every band at five control levels
set middelays = ( )
foreach band $bandlist
  let code  = $band
  let value = (code - 2*floor(code/2))*$supply
  alter vband0 = $&value
  let value = (floor(code/2) - 2*floor(code/4))*$supply
  alter vband1 = $&value
  let value = (floor(code/4) - 2*floor(code/8))*$supply
  alter vband2 = $&value
  let value = floor(code/8)*$supply
  alter vband3 = $&value
  set level = 0
  foreach control 0 $vlow $vmid $vhigh $supply
    alter vctrl = $control
    tran 2p 3.4n 0 2p
    meas tran rise0 when v(tap0)=$half rise=1
    meas tran rise8 when v(tap8)=$half rise=1
    let delay = rise8 - rise0
    echo "delay_b{$band}_l{$level} = $&delay"
    if $level = 2
      set middelays = ( $middelays $&delay )
    end
    let level = $level + 1
    set level = "$&level"
  end
end
* band whose delay at vmid lies nearest 833 ps
let best = 1
set lockband = 0
set index = 0
foreach delay $middelays
  let error = abs($delay - 833p)
  if error < best
    let best = error
    set lockband = $index
    set lockdelay = $delay
  end
  let next = $index + 1
  set index = "$&next"
end
echo "lock_band = $lockband"
let code  = $lockband
let value = (code - 2*floor(code/2))*$supply
alter vband0 = $&value
let value = (floor(code/2) - 2*floor(code/4))*$supply
alter vband1 = $&value
let value = (floor(code/4) - 2*floor(code/8))*$supply
alter vband2 = $&value
let value = floor(code/8)*$supply
alter vband3 = $&value

* pump current at vmid
alter vctrl = $vmid
op
let value = -i(vsink)
echo "icp_sink_vmid = $&value"
let value = i(vsrc)
echo "icp_source_vmid = $&value"
set icp = "$&value"

* line gain at vmid, 25 mV either side
let control = $vmid - 0.025
alter vctrl = $&control
tran 2p 2.4n 0 2p
meas tran rise0 when v(tap0)=$half rise=1
meas tran rise8 when v(tap8)=$half rise=1
let delay = rise8 - rise0
set delaylow = "$&delay"
let control = $vmid + 0.025
alter vctrl = $&control
tran 2p 2.4n 0 2p
meas tran rise0 when v(tap0)=$half rise=1
meas tran rise8 when v(tap8)=$half rise=1
let delay = rise8 - rise0
let gain = ($delaylow - delay)/0.05
set gain = "$&gain"
echo "kdl_vmid = $gain"
let loopgain = $icp*$gain/500f
echo "loop_gain_vmid = $&loopgain"

* control voltage for 863 ps and then 833 ps, two secant steps from vmid
foreach target 863p 833p
  set previous = "$vmid"
  set previousdelay = "$lockdelay"
  let value = $vmid + ($lockdelay - $target)/$gain
  set control = "$&value"
  foreach step 1 2
    alter vctrl = $control
    tran 2p 2.4n 0 2p
    meas tran rise0 when v(tap0)=$half rise=1
    meas tran rise8 when v(tap8)=$half rise=1
    let delay = rise8 - rise0
    let slope = (delay - $previousdelay)/($control - $previous)
    let value = $control + ($target - delay)/slope
    set previous = "$control"
    set previousdelay = "$&delay"
    set control = "$&value"
  end
  echo "vctrl_for_$target = $previous"
  echo "delay_at_vctrl_for_$target = $previousdelay"
end

* line power at 1.2 GHz near 833 ps, averaged over the last four periods
alter vctrl = $previous
alter @vsource[pulse] = [ 0 $supply 50p 25p 25p 392p 833.33p ]
tran 2p 5.5n 0 2p
meas tran current_line avg i(vline) from=2.1667n to=5.5n
meas tran current_bias avg i(vbias) from=2.1667n to=5.5n
let power = -current_line*$supply
echo "line_power_1g2 = $&power"
let power = -current_bias*$supply
echo "bias_power_1g2 = $&power"
rusage time
.endc
.end

Delay line with bias generator, range ends at the pump compliance limits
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
Vsource source 0 pulse(0 {vdd} 50p 25p 25p 8n 16n)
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
* Every stop time sits half a step off the 2 ps grid. On the grid the summed
* steps end a few yoctoseconds short of it, and ngspice aborts on that sliver
* with "timestep too small".
op
let value = v(vdd_line)
set supply = "$&value"
let value = v(vdd_line)/2
set half = "$&value"
let value = v(vlow)
set vlow = "$&value"
let value = v(vhigh)
set vhigh = "$&value"
echo "vlow = $vlow"
echo "vhigh = $vhigh"

* band 0 and band 1, fast end
foreach control 0 $vlow $vhigh $supply
  alter vctrl = $control
  tran 2p 2.001n 0 2p
  meas tran rise0 when v(tap0)=$half rise=1
  meas tran rise8 when v(tap8)=$half rise=1
  let delay = rise8 - rise0
  echo "delay_band0_at_$control = $&delay"
end
alter vband0 = $supply
alter vctrl = $vhigh
tran 2p 2.001n 0 2p
meas tran rise0 when v(tap0)=$half rise=1
meas tran rise8 when v(tap8)=$half rise=1
let delay = rise8 - rise0
echo "delay_band1_at_$vhigh = $&delay"

* band 15 on the slowest coarse step, slow end
alter vcoarse0 = 0
alter vcoarse1 = 0
alter vband1 = $supply
alter vband2 = $supply
alter vband3 = $supply
foreach control 0 $vlow $vhigh $supply
  alter vctrl = $control
  tran 2p 6.401n 0 2p
  meas tran rise0 when v(tap0)=$half rise=1
  meas tran rise8 when v(tap8)=$half rise=1
  let delay = rise8 - rise0
  echo "delay_band15_at_$control = $&delay"
end
rusage time
.endc
.end

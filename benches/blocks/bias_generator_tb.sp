Bias generator, starver and pump bias against vctrl, and disable
.include header.spice
.include spice/bias_generator.sp

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------
Vsupply vdd   0 {vdd}
Vloads  vdd_loads 0 {vdd}
Vctrl   vctrl 0 0.35
Ven     en    0 {vdd}
Vcoarse0 coarse0 0 {vdd}
Vcoarse1 coarse1 0 {vdd}
Vfine0   fine0   0 0
Vfine1   fine1   0 0
Vfine2   fine2   0 0
Vfine3   fine3   0 0
Vfine4   fine4   0 0
Vfine5   fine5   0 {vdd}

xbias vctrl en coarse0 coarse1 fine0 fine1 fine2 fine3 fine4 fine5 vbn vbp vcp_n vcp_p vmid vlow vhigh vqlow vqhigh vdd 0 bias_generator

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
Cw_vctrl vctrl 0 {2f*cap_scale*wire_scale}
Cw_vbn   vbn   0 {2f*cap_scale*wire_scale}
Cw_vbp   vbp   0 {2f*cap_scale*wire_scale}
Cw_vcp_n vcp_n 0 {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p 0 {0.15f*cap_scale*wire_scale}

* pump units as the charge pump mirrors them, drains held at vmid
Vsink  sink        0 0.35
Nsink  sink        vcp_n 0   0   nmos_lvt l=40n nfin=8 ; pump sink unit
Vsrc   source_unit 0 0.35
Nsrc   source_unit vcp_p vdd_loads vdd_loads pmos_lvt l=40n nfin=8 ; pump source unit

* one line starver of each kind, drains at vmid, for the line current
Vstn   starve_n    0 0.35
Nstn   starve_n    vbn   0   0   nmos_lvt l=40n nfin=192 ; line nmos starver
Vstp   starve_p    0 0.35
Nstp   starve_p    vbp   vdd_loads vdd_loads pmos_lvt l=40n nfin=288 ; line pmos starver

* replica starvers with the gate offset by vstep, for gm/Id
Ecopyn gate_n_copy 0 vbn 0 1
Vstepn gate_n gate_n_copy 0
Vrepn  replica_n   0 0.35
Nrepn  replica_n   gate_n 0   0   nmos_lvt l=40n nfin=192 ; replica nmos starver
Ecopyp gate_p_copy 0 vbp 0 1
Vstepp gate_p gate_p_copy 0
Vrepp  replica_p   0 0.35
Nrepp  replica_p   gate_p vdd_loads vdd_loads pmos_lvt l=40n nfin=288 ; replica pmos starver

.control
op
let value = v(vdd)
set supply = "$&value"
let value = v(vlow)
set vlow = "$&value"
let value = v(vmid)
set vmid = "$&value"
let value = v(vhigh)
set vhigh = "$&value"
echo "vlow = $vlow"
echo "vmid = $vmid"
echo "vhigh = $vhigh"
let value = v(vqlow)
echo "vqlow = $&value"
let value = v(vqhigh)
echo "vqhigh = $&value"
let value = (v(vqlow) - v(vlow))/(v(vhigh) - v(vlow))
echo "vqlow_share = $&value"
let value = (v(vhigh) - v(vqhigh))/(v(vhigh) - v(vlow))
echo "vqhigh_share = $&value"
alter vsink = $vmid
alter vsrc  = $vmid
alter vstn  = $vmid
alter vstp  = $vmid
alter vrepn = $vmid
alter vrepp = $vmid

* bias at five control levels
set level = 0
foreach control 0 $vlow $vmid $vhigh $supply
  alter vctrl = $control
  op
  let value = v(vbn)
  echo "vbn_l{$level} = $&value"
  let value = v(vbp)
  echo "vbp_l{$level} = $&value"
  let value = -i(vsink)
  echo "icp_sink_l{$level} = $&value"
  let value = i(vsrc)
  echo "icp_source_l{$level} = $&value"
  let value = -i(vstn)
  echo "starver_n_l{$level} = $&value"
  let value = i(vstp)
  echo "starver_p_l{$level} = $&value"
  let value = -i(vsupply)*$supply
  echo "bias_power_l{$level} = $&value"
  alter vstepn = 0.005
  alter vstepp = -0.005
  op
  let value = -i(vrepn)
  set upper_n = "$&value"
  let value = i(vrepp)
  set upper_p = "$&value"
  alter vstepn = -0.005
  alter vstepp = 0.005
  op
  let value = ($upper_n + i(vrepn))/0.01/(-i(vstn))
  echo "gm_id_starver_n_l{$level} = $&value"
  let value = ($upper_p - i(vrepp))/0.01/i(vstp)
  echo "gm_id_starver_p_l{$level} = $&value"
  alter vstepn = 0
  alter vstepp = 0
  let next = $level + 1
  set level = "$&next"
end

* pump and starver currents at vmid, every coarse step
alter vctrl = $vmid
foreach code 0 1 2 3
  let code = $code
  let value = (code - 2*floor(code/2))*$supply
  alter vcoarse0 = $&value
  let value = floor(code/2)*$supply
  alter vcoarse1 = $&value
  op
  let value = -i(vsink)
  echo "icp_sink_c{$code} = $&value"
  let value = i(vsrc)
  echo "icp_source_c{$code} = $&value"
  let value = -i(vstn)
  echo "starver_n_c{$code} = $&value"
  let value = i(vstp)
  echo "starver_p_c{$code} = $&value"
  alter vstepn = 0.005
  alter vstepp = -0.005
  op
  let value = -i(vrepn)
  set upper_n = "$&value"
  let value = i(vrepp)
  set upper_p = "$&value"
  alter vstepn = -0.005
  alter vstepp = 0.005
  op
  let value = ($upper_n + i(vrepn))/0.01/(-i(vstn))
  echo "gm_id_starver_n_c{$code} = $&value"
  let value = ($upper_p - i(vrepp))/0.01/i(vstp)
  echo "gm_id_starver_p_c{$code} = $&value"
  alter vstepn = 0
  alter vstepp = 0
end

* ----------------------------------------------------------------------------
* supply and fine code at vmid, coarse step 3
* ----------------------------------------------------------------------------
* vctrl stays where it is while the supply moves 10 mV either way, and the
* starver drains follow vdd/2.
alter vcoarse0 = $supply
alter vcoarse1 = $supply
foreach step -0.01 0.01
  let value = $supply + $step
  alter vsupply = $&value
  alter vloads = $&value
  alter ven = $&value
  alter vcoarse0 = $&value
  alter vcoarse1 = $&value
  alter vfine5 = $&value
  let drain = value/2
  alter vstn = $&drain
  alter vstp = $&drain
  op
  let value = -i(vstn)
  echo "supply_starver_n_{$step} = $&value"
  let value = i(vstp)
  echo "supply_starver_p_{$step} = $&value"
end
alter vsupply = $supply
alter vloads = $supply
alter ven = $supply
alter vcoarse0 = $supply
alter vcoarse1 = $supply
alter vfine5 = $supply
alter vstn = $vmid
alter vstp = $vmid
foreach code 0 63
  let value = ($code gt 0)*$supply
  alter vfine0 = $&value
  alter vfine1 = $&value
  alter vfine2 = $&value
  alter vfine3 = $&value
  alter vfine4 = $&value
  alter vfine5 = $&value
  op
  let value = -i(vstn)
  echo "fine_starver_n_f{$code} = $&value"
  let value = i(vstp)
  echo "fine_starver_p_f{$code} = $&value"
end
alter vfine0 = 0
alter vfine1 = 0
alter vfine2 = 0
alter vfine3 = 0
alter vfine4 = 0
alter vfine5 = $supply

* disabled
alter ven = 0
alter vctrl = $vmid
op
let value = v(vbn)
echo "vbn_off = $&value"
let value = v(vbp)
echo "vbp_off = $&value"
let value = v(vcp_n)
echo "vcp_n_off = $&value"
let value = v(vcp_p)
echo "vcp_p_off = $&value"
let value = -i(vsink)
echo "icp_sink_off = $&value"
let value = i(vsrc)
echo "icp_source_off = $&value"
let value = -i(vsupply)*$supply
echo "bias_power_off = $&value"
rusage totalcputime
.endc
.end

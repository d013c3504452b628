charge_pump trim loop bench: replica step response
.include header.spice
.include spice/charge_pump.sp

* ----------------------------------------------------------------------------
* supplies and pump bias
* ----------------------------------------------------------------------------
.param icp=75u
.param vstart=0.35 vstep=20m

Vdd     vdd   0   {vdd}
Vss     vss   0   0

* ideal Icp into diode-connected units stands in for the bias generator
Icp_n   vdd   vcp_n {icp}
Icp_p   vcp_p vss   {icp}
Nunit_n vcp_n vcp_n vss vss nmos_lvt l=40n nfin=8 ; bias generator unit
Nunit_p vcp_p vcp_p vdd vdd pmos_lvt l=40n nfin=8 ; bias generator unit

Vlow    vlow  vss {0.36*vdd}
Vmid    vmid  vss {0.50*vdd}
Vhigh   vhigh vss {0.64*vdd}

* ----------------------------------------------------------------------------
* idle pump, vctrl stepped
* ----------------------------------------------------------------------------
* A 20 mV step in 20 ps is far faster than the loop ever moves vctrl, so
* the replica shows the trim loop's own response.
Vforce  vctrl vss pwl(0 {vstart} 2n {vstart} 2.02n {vstart+vstep})

xpump   vss vdd vss vdd vctrl vcp_n vcp_p vdd vss vss vss
+       vmid vlow vhigh vdd vss charge_pump

Cw_vcp_n vcp_n vss {0.15f*cap_scale*wire_scale}
Cw_vcp_p vcp_p vss {0.15f*cap_scale*wire_scale}

.option method=trap

* ----------------------------------------------------------------------------
* step at 0.32, 0.50 and 0.68 of vdd, from the lowest to the highest current
* ----------------------------------------------------------------------------
.control
let vsupply = @vdd[dc]
compose fraction values 0.32 0.50 0.68
let worst_overshoot = 0
let worst_settle = 0
foreach current 15u 40u 110u
  alterparam icp = $current
  let k = 0
  while k < 3
    let start = fraction[k]*vsupply
    alterparam vstart = $&start
    reset
    tran 2p 22n
    meas tran before   find v(xpump.replica) at=1.99n
    meas tran after    find v(xpump.replica) at=22n
    meas tran peak     max  v(xpump.replica) from=2n to=22n
    let step_mv = (after - before)*1e3
    let overshoot_pct = 100*(peak - after)/(after - before)
    let band = before + 0.98*(after - before)
    meas tran reach when v(xpump.replica)=$&band rise=last
    let settle_ns = (reach - 2.01e-9)*1e9
    let offset_mv = (after - start - 0.02)*1e3
    if overshoot_pct gt worst_overshoot
      let worst_overshoot = overshoot_pct
    end
    if settle_ns gt worst_settle
      let worst_settle = settle_ns
    end
    echo "icp $current vctrl $&start step_mv = $&step_mv overshoot_pct = $&overshoot_pct settle_2pct_ns = $&settle_ns replica_offset_mv = $&offset_mv"
    let k = k + 1
  end
end
echo "trim_overshoot_worst_pct = $&worst_overshoot"
echo "trim_settle_worst_ns = $&worst_settle"
rusage time
.endc
.end

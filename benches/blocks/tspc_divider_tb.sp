tspc_divider testbench: division, duty and reset at 0.8, 1.2 and 1.5 GHz
.include header.spice
.include spice/tspc_divider.sp

.param tfast       = {1/1.2g}
.param tslow       = {1/0.8g}
.param ttop        = {1/1.5g}
.param tedge       = 30p
.param tend        = 40n

* reset is held low from power-up, released, then asserted while clk_logic is high
.param trelease    = 3.2n
.param fast_assert = 28.5n
.param slow_assert = 31n

* supply ramps from zero to avoid a stiff operating point
Vsupply vdd 0 pwl(0 0 200p {vdd})

* ----------------------------------------------------------------------------
* 1.2 GHz
* ----------------------------------------------------------------------------
Vfast   src_fast 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tfast/2-tedge} {tfast})
Rfast   src_fast ref_fast 50
Cw_fast ref_fast 0 {2.0f*cap_scale*wire_scale}
Vrfast  rsrc_fast 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd} {fast_assert} {vdd} {fast_assert+tedge} 0)
Rrfast  rsrc_fast reset_fast 50
xfast   ref_fast reset_fast clk_fast vdd 0 tspc_divider
Cl_fast clk_fast 0 {5f+1.0f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* 0.8 GHz
* ----------------------------------------------------------------------------
Vslow   src_slow 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tslow/2-tedge} {tslow})
Rslow   src_slow ref_slow 50
Cw_slow ref_slow 0 {2.0f*cap_scale*wire_scale}
Vrslow  rsrc_slow 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd} {slow_assert} {vdd} {slow_assert+tedge} 0)
Rrslow  rsrc_slow reset_slow 50
xslow   ref_slow reset_slow clk_slow vdd 0 tspc_divider
Cl_slow clk_slow 0 {5f+1.0f*cap_scale*wire_scale}

* ----------------------------------------------------------------------------
* 1.5 GHz, top of the working range
* ----------------------------------------------------------------------------
* shares the 1.2 GHz reset
Vtop    src_top 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {ttop/2-tedge} {ttop})
Rtop    src_top ref_top 50
Cw_top  ref_top 0 {2.0f*cap_scale*wire_scale}
xtop    ref_top reset_fast clk_top vdd 0 tspc_divider
Cl_top  clk_top 0 {5f+1.0f*cap_scale*wire_scale}

.option method=trap
.tran 1p {tend} 0 2p

* ----------------------------------------------------------------------------
* figures at 1.2 GHz
* ----------------------------------------------------------------------------
.meas tran fast_rise1  when v(clk_fast)={vdd/2} rise=3
.meas tran fast_fall1  when v(clk_fast)={vdd/2} fall=3
.meas tran fast_rise2  when v(clk_fast)={vdd/2} rise=4
.meas tran division_1g2 param='(fast_rise2-fast_rise1)/tfast'
.meas tran duty_1g2_pct param='100*(fast_fall1-fast_rise1)/(fast_rise2-fast_rise1)'
.meas tran fast_reset_max max v(clk_fast) from=0.3n to={trelease}
.meas tran fast_reset_max_mv param='fast_reset_max*1e3'
.meas tran fast_first  when v(clk_fast)={vdd/2} rise=1 td={trelease}
.meas tran fast_first_cycles param='(fast_first-trelease)/tfast'
.meas tran fast_hold_max max v(clk_fast) from={fast_assert+100p} to={tend}
.meas tran fast_hold_max_mv param='fast_hold_max*1e3'
.meas tran fast_low_at when v(clk_fast)={vdd/2} fall=1 td={fast_assert}
.meas tran fast_assert_ps param='(fast_low_at-fast_assert)*1e12'

* ----------------------------------------------------------------------------
* figures at 0.8 GHz
* ----------------------------------------------------------------------------
.meas tran slow_rise1  when v(clk_slow)={vdd/2} rise=3
.meas tran slow_fall1  when v(clk_slow)={vdd/2} fall=3
.meas tran slow_rise2  when v(clk_slow)={vdd/2} rise=4
.meas tran division_0g8 param='(slow_rise2-slow_rise1)/tslow'
.meas tran duty_0g8_pct param='100*(slow_fall1-slow_rise1)/(slow_rise2-slow_rise1)'
.meas tran slow_reset_max max v(clk_slow) from=0.3n to={trelease}
.meas tran slow_reset_max_mv param='slow_reset_max*1e3'
.meas tran slow_first  when v(clk_slow)={vdd/2} rise=1 td={trelease}
.meas tran slow_first_cycles param='(slow_first-trelease)/tslow'
.meas tran slow_low_at when v(clk_slow)={vdd/2} fall=1 td={slow_assert}
.meas tran slow_assert_ps param='(slow_low_at-slow_assert)*1e12'
.meas tran slow_hold_max max v(clk_slow) from={slow_assert+100p} to={tend}
.meas tran slow_hold_max_mv param='slow_hold_max*1e3'

* ----------------------------------------------------------------------------
* figures at 1.5 GHz
* ----------------------------------------------------------------------------
.meas tran top_rise1  when v(clk_top)={vdd/2} rise=3
.meas tran top_fall1  when v(clk_top)={vdd/2} fall=3
.meas tran top_rise2  when v(clk_top)={vdd/2} rise=4
.meas tran division_1g5 param='(top_rise2-top_rise1)/ttop'
.meas tran duty_1g5_pct param='100*(top_fall1-top_rise1)/(top_rise2-top_rise1)'
.end

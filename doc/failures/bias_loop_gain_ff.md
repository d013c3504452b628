# Loop gain at ff estimated above 0.15

The loop gain goes as Icp times the line's delay gain at vmid. Against the first bias, the tuning bench and benches/blocks/bias_generator_tb.sp give, on coarse steps 0 and 3, bands 0 to 15: at tt the same delay gain (0.98 to 1.01 times) and 1.04 times the pump current, at ss 0.65 to 0.69 times the gain and 1.21 times the current, at ff 1.38 to 1.53 times the gain and 0.88 times the current. The first loop measured a = 0.138 at tt band 8 and the delay line bench 0.160 at ff, so the new bias would give about 0.14 at tt and 0.19 to 0.22 at ff, above the 0.15 budget. These are ratios of measured block figures, not a loop run. The pump's share of the line current is fixed, so the loop gain follows the line's steeper control response at ff.

Not fixed. A pump current that falls with temperature, or a control pair less steep at low temperature, would bring ff back inside.

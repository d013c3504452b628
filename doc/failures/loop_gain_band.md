# Loop gain follows the band

With a fixed 500 fF loop capacitor the per-comparison gain a = Icp·Kdl/C measured from the block curves ran from 0.06 on band 0 to 0.20 on band 15 at every corner, because the line gain grows with the band's node capacitance while the pump current does not. The coarse step and the reference period cancel, since the pump bias follows the line current. At ff band 15 the model bench's bandwidth came to 42 MHz at 1.2 GHz, over the 40 MHz limit.

Fix: spice/loop_capacitor.sp is a fixed 370 fF plus units of 40, 80, 160 and 320 fF switched by band[3:0], in the ratio of the line delay at vmid over the bands (a fixed part of about nine units). The units are switched at the bottom plate by rvt devices sized for about 50 ps of RC, because an idle unit's bottom plate follows vctrl and every fin leaks into it at 105 C. benches/blocks/loop_capacitor_tb.sp measures 372 to 970 fF over the bands at tt and an idle-unit leakage of 12 nA at ss after a step of vctrl from vlow to vhigh. The model bench then gives a between 0.04 and 0.12 and a worst bandwidth of 17 to 22 MHz at tt, ss and ff.

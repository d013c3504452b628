# Replica capacitor added charge while vctrl ramped

A 2 pF replica capacitor gave the trim loop 60° of phase margin at ff, but while vctrl ramped the current that charged it also flowed in the main up source, since both share trim. At ss a steady +30 ps error then delivered 1.9 fC in the first cycle and 3.05 fC by the twentieth (benches/blocks/charge_pump_charge_tb.sp), about 50% more than the pump current allows.

Fix: the replica capacitor is 200 fF times cap_scale, the amplifier tails are Icp/8 and the diode copy that sets trim carries Icp/4, which moves the trim node's pole up. The same bench measures 1.94 to 2.00 fC a cycle over 20 cycles at ss. The replica's response to a 20 mV step of vctrl overshoots by at most 21% and settles within 2% in 2.6 ns at ff (benches/blocks/charge_pump_trim_tb.sp).

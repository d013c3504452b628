# Loop bench override code lost at reset release

The first bench-side wrapper of halm_logic counted falling clk_logic edges from the reset release and wrote on the second. In a check deck whose clock kept running through reset, a falling edge came before the first rising one, so the override code landed on the second rising edge, while the register block was still held by its own two-flop reset synchroniser. The write was dropped, the sequencer ran the bypassed loop on code 0 and the chosen register read 0x00, although the log showed the write.

Fix: the wrapper counts rising clk_logic edges from the reset release and lets the first write land on the third, whatever the clock phase at the release. The chosen register then reads the written code when pump_en rises, as loop_logic prints in the log of benches/loop/loop.sp.

The wrapper later wrote the band override, then search bypass without enable, then the lock count and then enable, one logic cycle apart, so pump_en rose at 29.74 ns. It now writes the code, then enable together with search bypass and the band override, and then the lock count, which lands during the sequencer's entry, two cycles before the count is read in acquisition, as the gate bench's wrapper does. pump_en rises at 23.08 ns, and the sequencer's own entry (two cycles of the vmid preset, then arm and pump_en together) is unchanged. A unit test runs the wrapper in Icarus and checks the three writes and the times of the code and of arm.

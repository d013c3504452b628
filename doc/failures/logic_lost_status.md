# Sticky ref_lost bit sampled a reset net

The first logic set the ref_lost seen status bit from the sequencer's synchronised reset, so one net served as an asynchronous reset and as data, which Verilator reports as SYNCASYNCNET. A separate synchroniser cleared by ref_lost alone would have left its flip-flops unreset at power-up, so the bit could read 1 after a clean reset.

Fix: a second reset synchroniser with the same asynchronous input (rst_n low or ref_lost high) feeds only the status bit. It releases on the same edge as the register block after rst_n, so a reset sets nothing. `make lint` is clean, and `make reset-test` reads the status register as 0 after each rst_n release.

# Canceller bench stalled on a lossless line

A lossless transmission line used as the bench's ideal delay stalled ngspice at femtosecond steps, and an adc_bridge left at its default delay made tap 0 arrive 1 ns late.

Fix: the stand-in line of the canceller bench uses XSPICE d_buffer delays with every delay set explicitly.

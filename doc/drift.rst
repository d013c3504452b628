=====================================
Halm supply ramp in lock, transistors
=====================================

1. Bench
========

`make drift-ramp` runs the transistor top level (spice/halm_top.sp with the
delay line and edge combiner levels) with the control logic in Icarus through
d_cosim at tt, in a copy of the tree through `signoff sim signoff/halm.toml
loop --corner tt`, whose loop entry runs benches/drift/drift_ramp.py. The bench
measures the line's cell curves at 0.735 and 0.665 V on the tt process and
passives at 25 °C. It picks the code whose lock point lies in the middle half
of the band at 0.735 V and beyond vqhigh, but inside the band, at 0.665 V, so
that tracking must act while the loop alone could still hold lock. The logic
wrapper writes that code, bypass, a lock count of 4 and the control register
with tracking enabled. vctrl starts by .ic at the code's lock point from the
cell curves, and the logic's vmid preset is held off. The supply then ramps
linearly from 0.735 to 0.665 V.

The model runs the same code and ramp (halm_model ramp) on parameters that the
model bench's measurement step takes at 0.735 V, with the two supplies as its
conditions. The model starts from the logic's own vmid preset, and its times
count from reset release, 2 ns into the transistor run. `make drift-ramp
DRIFT_MODE=model` runs the model alone.

The run settings are listed in the next table.

=========================  ==============================================
Setting                    Value
=========================  ==============================================
Corner                     tt process and passives, 25 °C
Reference                  1.2 GHz, 30 ps edges through 50 ohm
Supply                     0.735 V to 100 ns, linear to 0.665 V at 400 ns
End of the run             440 ns
Largest time step          3 ps
Code                       coarse 1, band 1
Logic outputs              dac_bridge at 0.735 V throughout
=========================  ==============================================

2. Results
==========

The transistor run was made on 2026-12-21 from 21:02 to 22:09 UTC with `make
drift-ramp` on the tree of commit d8e12c9 (schematic, 3492 CPU-s, of which 3357
in ngspice). The model run was made the same day with `make drift-ramp
DRIFT_MODE=model` on the tree of commit 18bc0ca (329 CPU-s, nearly all of it
the block measurements). Both use the bias generator, drift monitor and logic
of the whole signoff run of 4afa7f8. The figures are compared in the next
table. Span shares are of vhigh - vlow at the supply of that instant, and
vqhigh lies at 75% of the span.

================================================  ===================  ===================
Figure                                            Transistors          Model
================================================  ===================  ===================
out_en rises                                      59.7 ns              55.8 ns
vctrl at 100 ns, ramp start                       0.3757 V, 54.0%      0.3911 V, 61.6%
vctrl at 400 ns, ramp end                         0.3745 V, 72.6%      0.3966 V, 84.4%
vctrl at 440 ns                                   0.3754 V, 73.0%      0.3968 V, 84.5%
Least distance inside vqlow and vqhigh            1.9% of the span     -9.6% (beyond)
Least distance from vlow or vhigh                 26.9% of the span    15.4% of the span
vctrl above vqhigh                                never                from 291.6 ns
Fine steps                                        none                 32 to 33 at 332.4 ns
out_en through the ramp                           held high            held high
================================================  ===================  ===================

On transistors the loop held lock and out_en through the ramp, vctrl stayed in
the middle half and no fine step was taken. The model locked 15 mV higher,
near the lock point of its cell curves, so the same drift carried it past
vqhigh and tracking stepped once. The difference at the start is that between
the cell curves and the running line (signoff/pending, model_curves). The loop
bench scales the curves of its own code to the running line, and this bench
does not. From the start of the ramp to 440 ns vctrl moved by 19.0% of the
span on transistors and by 22.9% in the model, one fine step included.

The ramp of 70 mV in 300 ns is about 67 times faster than the 20 µs ramps of
the model bench's drift runs (section 3.11 of the README). Tracking takes at
most one step in 40 logic cycles (133 ns at 1.2 GHz), so on so fast a ramp the
band's own control range must hold lock, and tracking can restore the margin
only after the ramp. This run ends 40 ns after it. The logic's outputs come from dac_bridge at 0.735 V after the
supply has fallen to 0.665 V. They drive the gates of the bias generator's
fine-code inverters and of the other analog switches. No run with the logic's
outputs following the supply was made.

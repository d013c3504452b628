# Sign sampler never read late = 1 at ss

The sign sampler is clocked by qd through four inverters, so its clock is high only while qd is high. After the input flip-flops were widened for matching, the reset clears qd about 40 ps after it rises, and at ss the sampler clock was high for 38 ps. The master latch captured the data in time, since sgd stayed high until 15 ps after the master closed. The slave's two series 2-fin pull-ups could not charge late with its 2 fF load past the hold loop's trip point within the pulse. late peaked at 0.30 V and fell back when the clock fell. At ss late never read 1 from -16 to +16 ps, nominal or on seed cedar (-50 to +50 ps), and at tt the flip moved to +2.5 ps.

Fix: the sampler's output pull-up pair was widened from 2 to 6 fins. The clock's rising edge is driven by a 2-fin pull-down in xsgc3 and a 3-fin pull-up in xsgc4, and the 1-fin devices on the falling edge stretch the clock pulse to 49 ps at ss. xsgd2 was widened to 3 fins so that the data edge keeps pace with the faster clock. No line of the flip-flops or the reset path changed, and qu, qd and rst keep their timing to 0.1 ps.

The flip point is taken midway between the last offset that reads 0 and the first that reads 1, in 1 ps steps, with e positive when fb_pd is late. The flip points after the fix are listed below.

| Corner | wire_scale 1 | wire_scale 2 |
|--------|-------------:|-------------:|
| tt     |      +0.5 ps |      -0.5 ps |
| ss     |      +0.5 ps |      -1.5 ps |
| ff     |      +0.5 ps |      +0.5 ps |

At ss, every seed of the offset bench reads 0 at -50, -20, -10 and -5 ps and reads 1 at +5, +10, +20 and +50 ps. At +5 ps, late crosses half the supply 18 to 22 ps before the clock falls on the nine seeds that read 0 at zero offset.

Bench: the detector alone, driven as in the model bench's detector measurement (ref_pd and fb_pd through 1 kohm, 20 ps edges, one comparison every 0.6 ns, late read 0.36 ns after the edge), with the seeds' draws written as for the offset bench's xdetector and run with scripts/ngrun.

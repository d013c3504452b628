# Sign sampler lost its output pulse, then read late with fb_pd early

The sign sampler is clocked by qd through four inverters, so its clock is high only while qd is high. After the input flip-flops were widened for matching, the reset clears qd about 40 ps after it rises, and at ss the sampler clock was high for 38 ps. The master latch captured the data in time, but the slave's two series 2-fin pull-ups could not charge late with its 2 fF load past the hold loop's trip point within the pulse. late peaked at 0.30 V and fell back when the clock fell. In a bench of the detector alone at ss late never read 1 from -16 to +16 ps, nominal or on seed cedar (-50 to +50 ps).

Fix: the sampler's output pull-up pair was widened from 2 to 6 fins. The clock's rising edge is driven by a 2-fin pull-down in xsgc3 and a 3-fin pull-up in xsgc4, and the 1-fin devices on the falling edge stretch the clock pulse (to 49 ps at ss in the bench of the detector alone). xsgd2 was widened to 3 fins so that the data edge keeps pace with the faster clock.

The flip point was then far from zero. The loop bench's detector measurement (benches/loop/blocks.py, offsets of 0, 1, 4, 8 and 10 ps and up each way, 1.2 GHz code at vmid) gives the figures below, with e positive when fb_pd is late; late reads 1 above the flip point.

| Run | tt | ss | ff |
|---|---:|---:|---:|
| loop bench, signoff sim of 3624465, nominal | -2.5 ps | -9.0 ps | -2.5 ps |
| the same deck, 1 ps steps from -14 to +14 ps, nominal | | -8.5 ps | |
| the same deck with each offset-bench seed's draws on the detector | | -6.0 to -12.5 ps | |

Every seed reads late both ways, so none is stuck. A timing run of the 1 ps deck at ss shows the cause of the offset: the data path (qu to sgd) rises 15.5 ps after qu, the clock path (qd to sgc) 23.8 ps after qd, so late reads 1 whenever qu rises less than 8.3 ps after qd. A data path four inverters longer (sgd 28.5 ps after qu) moved the flip point only to -6.5 ps: late then read 1 with sgd rising up to 9 ps after the clock, so the master latch does not close at the clock's rise, likely because its clkb comes from the sampler's own one-fin inverter. One more inverter pair on the data path moved it to -7.5 ps in 1 ps steps, and a 1 fF or 3 fF load on sgd to between -4 and -8 ps in the bench's own steps. None of these was kept.

Second fix: the data path copies the clock chain gate for gate (four inverters, the last two sized as xsgc3 and xsgc4, and no load capacitor), and the sampler takes the window samplers' sizes (unit 4, pair 8), so that its master closes at the clock's rise. The same 1 ps deck then gives the flip points below, on coarse 3 band 2 at ss and on the 0.8 GHz codes of the loop bench's detector measurement at tt (coarse 3 band 15) and ff (coarse 1 band 13), where the unchanged detector gave -2.5 and -1.5 ps.

| Run | tt | ss | ff |
|---|---:|---:|---:|
| 1 ps deck, nominal | +2.5 ps | 0.0 ps | +2.5 ps |
| 1 ps deck, each offset-bench seed's draws | | -2.5 to +3.5 ps | |

The flip point is the midpoint between the last offset read 0 and the first read 1, so 0.0 ps means that late read 0 at -1 ps and 1 at +1 ps. The model carries the nominal flip point of its corner as late_offset_ps, measured by the loop and model benches' detector measurement in every run.

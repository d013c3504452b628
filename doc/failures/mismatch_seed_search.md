# Seed line runs missed T on the nominal slope

The mismatch bench first set each seed's vctrl from one single edge at the nominal lock voltage, using the nominal line's single-edge slope and its ratio of running to single-edge delay. At ss, coarse 3 band 1, the bias generator's own mismatch moves a seed's single edge by 58 ps to 44 ps either side of the nominal one at that voltage, so the seeds lock from 61 mV below to 29 mV above the nominal vctrl. Over that distance the nominal slope is a few percent off, and seed alder's first 14-edge run missed T by more than 0.5 ps, which cost a second run of about 70 CPU-seconds.

Fix: each seed takes a second single edge at the voltage that the first one predicts and uses its own local slope from the two, and a run that still misses is corrected by secant on the running delays. In the mismatch bench at ss, 6 of the 10 seeds land within 0.5 ps on their first run at wire_scale 1 and 8 of the 10 at wire_scale 2, and every other seed on its second.

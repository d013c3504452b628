# Bias generator settles 9 ns after power-up

In the first whole-loop run vbn reached only 0.10 V at 5 ns and 0.36 V at 9 ns after the supply ramp, against 0.41 V settled (the start from initial conditions without a ramp behaves alike). vbp starts near vdd, which cuts the reference current, and the 500 fF decoupling capacitors on vbn and vbp are then charged by that small current. With arm released at 4 ns the line was starved: the first tap-8 edge came 1.8 ns after its tap-0 edge, one pulse was lost in the line, and the loop bench's count-based pairing of tap8(k) with tap0(k+1) was off by one edge.

Fix: the loop bench releases arm 12 ns after power-up, inside the 8 logic cycles of reset that the sequencer holds at 1.2 GHz, and pairs each tap-8 edge with its nearest tap-0 edge. The bias generator now runs its mirror masters at twice the current (1:12 to the pmos starvers, 1:6 to the nmos starvers) on 250 fF decoupling capacitors instead of 500 fF. benches/blocks/bias_generator_start_tb.sp, loaded by the whole line, measures vbn, vbp, vcp_n and vcp_p within 1% of their final values at most 3.2 ns after the supply ramp at tt, 4.9 ns at ss and 2.1 ns at ff, and at most 3.2, 4.9 and 2.1 ns after en rises.

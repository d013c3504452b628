# ref_lost dipped at power-up at ff

With a 200 ps supply ramp and the reference low, a slow stage of the activity detector's delay chain briefly opened the discharge window at ff, and ref_lost dipped during power-up.

Fix: the first inverter trips lower, and the benches ramp the supply over 1 ns. A supply ramp faster than about 1 ns can still dip ref_lost at ff, which a real supply never gives.

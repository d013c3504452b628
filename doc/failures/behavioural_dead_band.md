# Behavioural loop stuck in a one-step dead band

The first behavioural loop froze with 0.4 to 0.7 ps of error left. XSPICE bridges see a crossing only at the next time point, so with the canceller gates and the pump pulses digital, up and dn came out identical for errors under one time step and vctrl stopped moving.

Fix: the receiver, the canceller gates and the up and dn outputs of the behavioural models are analog, so their edges keep exact timing. Only the shared reset that ends both pulses is digital.

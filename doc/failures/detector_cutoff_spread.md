# Pump pulse cut-off spreads from 60 to 165 ps (open)

up and dn are cut off by a five-inverter delay, which gives about 99 ps at tt, 165 ps at ss and 60 ps at ff. At ss a missing edge then moves the line by more than the a·100 ps that keeps every output phase above 44%.

Not fixed yet. A cut-off set by a capacitor and a bias current that tracks corners is needed, checked with missing edges in the gate bench, which is not written yet.

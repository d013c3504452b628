# Line range does not span the corners (open)

Delay spreads about 2.8 times between ss and ff: cap_scale gives +-20%, transistor current another +-35 to 50%. At ff band 15 at vlow gives 797 ps against the 1311 ps the range budget needs (4/Tmax of band 15 at most 3.05 GHz). At ss band 0 at vhigh gives 692 ps, inside the 800 ps budget. At tt the line spans 416 to 1452 ps, and every band keeps its rail-to-rail ratio at 1.36 with 14 to 22% overlap.

Not fixed yet. A tt span of about 4.6 is needed, and 16 binary bands with 12% overlap and a 1.4 in-band ratio reach about 3.5. Candidate fixes are a bias current referenced to vdd over a resistor, which cancels part of the transistor spread, and larger units with fewer fixed femtofarads. The range rows stay on signoff/pending until the tuning bench runs at every corner.

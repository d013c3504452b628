# Nominal static phase error of 2.8 ps from the pump switch drivers

After the pump's source strings and switch drivers were widened for matching, the offset bench's deck at ss settled at +2.83 ps with no mismatch, against 1.2 ps before. At that point the up and dn pulses from the detector were 31.0 and 29.7 ps wide, but the dn switch gate (dn_on) stayed high 2.5 ps longer than the up switch gate (up_onb) stayed low. The nor that drives dn_on had a pull-down of half the width of its series pull-up, so the dn switch opened late.

Fix: the nor's pull-down devices (Ndn_na, Ndn_nb) have 12 fins, as wide as its series pull-up. With no mismatch the offset bench then settles at +0.02 ps at ss and -0.02 ps at ff, and its deck at tt at +0.07 ps.

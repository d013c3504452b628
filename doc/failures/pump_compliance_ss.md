# Pump upper compliance of 0.45 V at ss (open)

At ss (0.665 V, 105 C) up and down currents stay within 10% of nominal only up to vctrl = 0.448 V, while the bias ladder puts vhigh near 0.475 V. The up-source gate reaches 0 V at vctrl = 0.5 V, since the stacked source and its switch run out of headroom at the low supply. At ff the up current also collapses sharply just below 0.2 V.

Not fixed yet. The likely fix is a wider up switch, or vlow and vhigh taken from replicas of the pump's compliance limits rather than a resistor ladder. The row lock_corners stays open until the loop runs at ss.

# First edge through the line 90 ps slower than the rest

In band 6 at tt the first edge after the line had drained took 863 ps from tap 0 to tap 8, and every later edge about 780 ps. The first stage's node rests high, so the bottom plate of an idle band capacitor sat near vss and was driven below vss on the first falling edge, where its switch clamped it and the capacitor loaded that edge alone. The loop was preset from a first-edge delay, railed vctrl below vlow and held tap 8 12 ps early.

Fix: weak PMOS keepers hold each idle bottom plate on the first stage's node at vdd, so the plate swings between vdd and vss like every later edge. The first five edges now agree within 5 ps. The loop bench also refuses lock while vctrl sits outside vlow to vhigh.

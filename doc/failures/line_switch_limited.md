# Line delay barely followed the bias current

With band switches smaller than the starvers (48 and 64 fins against 96 and 144), the switch limited the current at mid-ramp. Delay went as I^-0.35 and the ratio from vlow to vhigh was only 1.065.

Fix: switches at 0.75 times the starver fins (144 and 192) and a wider current range, a ceiling 1.56 times the floor.

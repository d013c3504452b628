# Window edges moved by threshold draws

The window path was built from one-fin gates. A one-fin inverter drove the 26-fin input of the starved window delay, each sampler was clocked through four one-fin inverters, and the samplers themselves were one-fin latches, so a 20 mV draw on any of them moved a flip point by a picosecond or more. The detector alone at ss (coarse 3, band 2, vmid, five seeds) put the late edge between 10.5 and 13.5 ps and the early edge between 9.0 and 15.5 ps, a sigma of 1.1 and 2.7 ps. In the offset bench one seed (hazel) read outside at its own settled error. The window was also narrowest at ff, where the model bench's detector measurement gave 10 ps on coarse 3, band 15 at vmid.

Fix: the window delay has twice the devices (starver 72 fins, switch 48 fins) and capacitors at about 1/16 of a cell node, and the samplers take four times the sign sampler's fins through the parameters unit and pair. Both paths are tapered chains of widened inverters, 2, 3 and 8 fins a side into the stage and 2, 3, 3, 4, 4 and 4 fins into the sampler, which hold about the same gate delay so that it cancels across corners. The gate-load devices on the clock chains, whose tied terminals left the matrix singular at ff, are removed. The offset bench (benches/offset/offset.py) now reads every seed inside 2 ps either side of its own settled error at ss and ff, with a flip-point sigma of 1.04 ps at ss and 0.70 ps at ff.

The window still exceeds its 20 ps target at 0.8 GHz at ff. The model bench's detector measurement gives 24.5 ps on coarse 1, band 13 at vmid (T near 1256 ps), because the stage follows T more steeply on the low coarse steps at ff than at ss. A window that tracks T spans a factor of 1.5 between 1.2 and 0.8 GHz, while the 13 to 20 ps target spans 1.54, so the target with three sigma of mismatch on either side cannot be met by any window proportional to T.

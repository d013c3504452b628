# Mismatch bench: correction of a missed line run

A first line run that misses T + e0 was corrected by one more single edge at the missed control voltage, with the secant of two single edges as the local slope. With doubled wire loads at ss, seed spruce needs a control voltage above vhigh, where the single-edge curve flattens. The secant then sent the next runs to 0.507 V and beyond, and the fourth run, at 0.590 V, found no operating point (Transient op failed), so the bench stopped and det_jitter_wire2 had no value in the `.ci/run` of 70d0910. The correction had saved no run for spruce at wire_scale 1 either.

Fix: the correction was taken back (c3b4d49), so a missed run is followed by the slope of the seed's own single edges and then by the secant of the running lines, as before. `signoff sim signoff/halm.toml mismatch --corner ss --at wire_scale=2` then gave dj_pp_ps 3.83 ps and 947.5 CPU-s, with spruce's runs ending above vhigh as at wire_scale 1.

# Window edges spread from 10.5 to 23.5 ps (open)

The window flips at +-16 ps at tt, +-23.5 ps at ss and +-10.5 ps at ff. The plan's 13 to 20 ps over corners is met only at tt. At ss the window passes errors close to the 24 ps phase error at which output phases reach 40%, and at ff it is barely above the 10 ps static phase limit.

Not fixed yet. A window delay that tracks the corner, like the cut-off delay, is needed before the offset and model benches take the measured window.

# Activity detector ramp not fully discharged at ff

At ff the ramp node sat at up to 214 mV while the reference ran and needed two edges to release ref_lost.

Fix: a longer discharge window (80 nm channels in the pulse delay chain) and 4-fin discharge stacks. The ramp now peaks at 96 mV at ff and ref_lost releases on the first edge.

# Loop runs at a 4 ps step moved the static phase error

The transistor loop runs cost about 11 CPU-seconds a reference period at a 2 ps largest step, and with the gate bench and the planted faults added the CI could no longer hold them. The wire_scale 1 runs were shortened to 10 reference periods after out_en, and the largest step was raised.

At 4 ps (208 steps a reference period) the tt run at wire_scale 1 agreed with the 2 ps run (static phase error 0.65 against 0.66 ps, step_error_pct 4.1 against 4.8%), but the doubled-load runs did not: the settled error moved from 0.86 to 0.22 ps at tt, from 1.03 to 0.78 ps at ss and from -0.40 to -2.44 ps at ff. At ff the wire_scale 1 deck also stopped with the time step too small 5 ns into the run, and at 3.5 ps it stopped 31 ns in.

At 3 ps every run tried went through, and the errors are within 0.4 ps of the 2 ps runs (ff with doubled loads -0.05 against -0.40 ps, and at wire_scale 1 0.69 against 0.66 ps at tt and 0.62 against 0.90 ps at ss). The loop bench now runs at 3 ps and repeats a run at 2 ps if ngspice finds the step too small. A closed-loop run costs about 6 CPU-seconds a reference period.

The doubled-load runs no longer measure the blocks and run the model to find the settled control voltage. They measure the cell curves from just below vlow to just above vhigh, choose the code as the wire_scale 1 runs do, scale its curve to the running line and start vctrl where that curve gives T. At ff this start lies 5.2 ps from the settled error, which the loop removes within 40 periods.

In the `.ci/run` of 6dd7a91, after the sign sampler's data path and sampler were changed, the ff run at wire_scale 1 stalled at 2 ps on the trapezoidal rule 40.7 ns into the run ("Timestep too small ... cause unrecorded"), where it had gone through at 2 ps before (948 CPU-s). The gate bench stalled at ff in the same way (doc/failures/gate_ff_stall.md). Both loop runs at ff now use Gear's rule at 2 ps. In signoff sim loop at ff of 9e18d54 the run at wire_scale 1 went through in 1410 CPU-s with a static phase error of 0.97 ps, and the run at wire_scale 2 in 632 CPU-s with 0.53 ps. The figures at ff therefore come from another integration method than those at tt and ss; the two methods were not compared on one design at ff.

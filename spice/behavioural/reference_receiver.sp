* ----------------------------------------------------------------------------
* reference_receiver.sp  Behavioural limiting buffer
* ----------------------------------------------------------------------------
.subckt reference_receiver ref_pad ref vdd vss

* The output slews across vdd as the pad crosses the middle half of the
* supply, about 15 ps for a 30 ps pad edge. It is analog, so the edge time
* is exact and not tied to the time step.
.param vgain = 2

Cin   ref_pad  vss  {2f*cap_scale}
Bref  ref      vss  V = {vdd*max(0, min(1, 0.5 + vgain*(v(ref_pad,vss) - vdd/2)/vdd))}
.ends reference_receiver

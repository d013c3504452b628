* ----------------------------------------------------------------------------
* loop_capacitor.sp  Ideal loop capacitor on vctrl
* ----------------------------------------------------------------------------
.subckt loop_capacitor vctrl vss

* ASAP7 has no capacitor device, so the element is ideal
Cloop vctrl vss {500f*cap_scale}
.ends loop_capacitor

* ----------------------------------------------------------------------------
* loop_capacitor.sp  Ideal loop capacitor
* ----------------------------------------------------------------------------
.subckt loop_capacitor vctrl vss
Cloop  vctrl  vss  {500f*cap_scale}
.ends loop_capacitor

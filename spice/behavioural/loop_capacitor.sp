* ----------------------------------------------------------------------------
* loop_capacitor.sp  Ideal loop capacitor
* ----------------------------------------------------------------------------
.subckt loop_capacitor vctrl band0 band1 band2 band3 vss
Cloop  vctrl  vss  {500f*cap_scale}
.ends loop_capacitor

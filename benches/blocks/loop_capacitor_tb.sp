loop_capacitor bench: capacitance of every band and idle-unit leakage
.include header.spice
.include spice/loop_capacitor.sp

* ----------------------------------------------------------------------------
* supplies and band bits
* ----------------------------------------------------------------------------
.param code=0
Vctrl  vctrl 0 dc {0.5*vdd} ac 1
Vband0 band0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vband2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vband3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
xcap vctrl band0 band1 band2 band3 0 loop_capacitor

* second copy, every unit idle, for the leakage after a vctrl step
Vstep  vstep 0 pwl(0 {0.36*vdd} 1n {0.36*vdd} 1.1n {0.64*vdd})
Vlow   low   0 0
xidle  vstep low low low low 0 loop_capacitor

* ----------------------------------------------------------------------------
* capacitance at 1, 101 and 201 MHz for every band
* ----------------------------------------------------------------------------
.control
set num_threads=1
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 3 1meg 201meg
  let cap_ff = -1e15*imag(i(vctrl))/(2*pi*frequency)
  let at1 = cap_ff[0]
  let at10 = cap_ff[1]
  let at100 = cap_ff[2]
  echo band $&code cap_ff at 1, 101 and 201 MHz $&at1 $&at10 $&at100
  let code = code + 1
end

* leakage after vctrl rises from vlow to vhigh with every unit idle
tran 10p 21n
let leak = -1e9*i(vstep)
meas tran idle_leak_na avg leak from=11n to=21n
rusage time
.endc
.end

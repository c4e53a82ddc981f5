* The macro benches' supply (DR20): node vdd ramped from 0 V to {vdd} in tramp, so that a bench
* starts from a defined state and never from an operating-point search of latches. A deck that
* includes this runs its transient with uic, and holds CLK low and CEN high (a level that ramps
* with the supply) through the ramp and two idle cycles after it; its first write to each cell
* then sets the cell, whatever state the ramp left it in.
* Two sources in series: the ramp, and below it a 200 MHz sine of ripple_pp peak to peak (0 V
* here). A deck changes either by a .param line after this include (the last .param wins):
* ripple.sp sets ripple_pp=60m, power_up.sp a slower ramp. i(vdd) is the supply's current.
.param tramp=2n ripple_pp=0
VDD vdd vrip PWL(0 0 {tramp} {vdd})
VRIP vrip 0 SIN(0 {ripple_pp/2} 200meg)

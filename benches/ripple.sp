* ripple: the pattern of benches/pattern.sp (from a supply ramp with the words started as the
* inverse of pass 1, then the checkerboard and its inverse on sixteen words; code 3) under supply
* ripple: a 60 mV peak-to-peak sine at 200 MHz in series with the ramped supply, centred on the
* corner's supply.
* The clock is 4.6875 ns (213 MHz, DR13): faster than the specification's 200 MHz, and the
* ripple's phase moves by 1/16 of its period from one access to the next, so the sixteen reads of
* a pass meet sixteen phases. No clock stop between the passes (gap = 0).
* Prints init_ok (of 64), bits_ok (of 128) and q_hold_ok.
.param per=4.6875n code=3 gap=0
.param vdd=1.8
.include ramp.inc
.param ripple_pp=60m
.include macro.inc
.include pattern_stim.inc
.csparam per={per}
.csparam gap={gap}
.csparam vsup={vdd}
.include pattern_check.inc
.end

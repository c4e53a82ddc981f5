* ripple: the pattern of benches/pattern.sp (sixteen words, checkerboard and inverse, code 3) read
* under supply ripple: a 60 mV peak-to-peak sine at 200 MHz on VDD, centred on the corner's
* supply. The clock is 4.6875 ns (213 MHz, DR13): faster than the specification's 200 MHz, and
* the ripple's phase moves by 1/16 of its period from one access to the next, so the sixteen
* reads of a pass meet sixteen phases. Prints bits_ok (of 128) and q_hold_ok.
.param per=4.6875n code=3
.param vdd=1.8
VDD vdd 0 SIN({vdd} 30m 200meg)
.include macro.inc
.include pattern_stim.inc
.csparam per={per}
.include pattern_check.inc
.end

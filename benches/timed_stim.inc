* The timed-read sequence on one word, row 15 (the row farthest from the sense amplifiers) in
* column group 3 (bit 3 in column 15 inside rt_col): access 0 writes 0000, access 1 reads it,
* access 2 writes 1111, access 3 reads it (every Q rises), access 4 writes 0000, access 5 reads
* it (every Q falls). Access j starts at CLK edge j+3; its inputs change at (j+2.5)*per.
* Levels that are high from the start ramp with the supply (benches/ramp.inc, .param tramp).
* Each source is scaled by tmode (1: this sequence drives the input; 0: it adds nothing), so a
* bench can put it in series with another sequence and choose between them with alterparam.
.param tvm={vdd*tmode}
VTA5 a5 ts5 PWL(0 0 {tramp} {tvm})
VTA4 a4 ts4 PWL(0 0 {tramp} {tvm})
VTA3 a3 ts3 PWL(0 0 {tramp} {tvm})
VTA2 a2 ts2 PWL(0 0 {tramp} {tvm})
VTA1 a1 ts1 PWL(0 0 {tramp} {tvm})
VTA0 a0 ts0 PWL(0 0 {tramp} {tvm})
VTD3 d3 tsd3 PWL(0 0 {4.5*per} 0 {4.5*per+tr} {tvm} {5.5*per} {tvm} {5.5*per+tr} 0)
VTD2 d2 tsd2 PWL(0 0 {4.5*per} 0 {4.5*per+tr} {tvm} {5.5*per} {tvm} {5.5*per+tr} 0)
VTD1 d1 tsd1 PWL(0 0 {4.5*per} 0 {4.5*per+tr} {tvm} {5.5*per} {tvm} {5.5*per+tr} 0)
VTD0 d0 tsd0 PWL(0 0 {4.5*per} 0 {4.5*per+tr} {tvm} {5.5*per} {tvm} {5.5*per+tr} 0)
VTCEN cen tscen PWL(0 0 {tramp} {tvm} {2.5*per} {tvm} {2.5*per+tr} 0 {8.5*per} 0 {8.5*per+tr} {tvm})
VTWEN wen tswen PWL(0 0 {tramp} {tvm} {2.5*per} {tvm} {2.5*per+tr} 0 {3.5*per} 0 {3.5*per+tr} {tvm}
+ {4.5*per} {tvm} {4.5*per+tr} 0 {5.5*per} 0 {5.5*per+tr} {tvm}
+ {6.5*per} {tvm} {6.5*per+tr} 0 {7.5*per} 0 {7.5*per+tr} {tvm})

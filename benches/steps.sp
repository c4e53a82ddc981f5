* steps: bitline split at sense enable for every trim code (row trim_step, DR3, DR4, DR14).
* Access 0 writes 1010 to the word in row 15, column group 3 (bit 3 in column 15, inside
* rt_col, the column farthest from the row decoder); accesses 1..8 read it back at codes 0..7.
* TRIM changes only between accesses: at 0.9 of a period after the edge of the read before,
* when that access has ended (its WL is low by about 3.6 ns at ss, architecture step 6) and
* precharge is on, so a load switched in is restored with RBL before the next RWL rises.
* (Changing it at the falling edge, as the other inputs are, cut into reads that last past
* half a period at the slow corners: doc/failures.md.)
* The split is V(BL15) - V(BLB15) when SAE crosses VDD/2 rising.
* Prints split0_mv .. split7_mv and min_step_mv (least increase between adjacent codes).
.param per=5n tr=50p
.param vdd=1.8
VDD vdd 0 {vdd}
.include macro.inc
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* one word: row 15 (A5..A2 = 1111), column group 3 (A1 A0 = 11)
VA5 a5 0 {vdd}
VA4 a4 0 {vdd}
VA3 a3 0 {vdd}
VA2 a2 0 {vdd}
VA1 a1 0 {vdd}
VA0 a0 0 {vdd}
* data 1010 (D3 = 1: BL15 stays high and BLB15 falls in a read)
VD3 d3 0 {vdd}
VD2 d2 0 0
VD1 d1 0 {vdd}
VD0 d0 0 0
* access 0 (edge 3) writes, accesses 1..8 (edges 4..11) read; idle after
VCEN cen 0 PWL(0 {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {11.5*per} 0 {11.5*per+tr} {vdd})
VWEN wen 0 PWL(0 {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {3.5*per} 0 {3.5*per+tr} {vdd})
* code k for the read at edge k+4, set at 0.9 of a period after edge k+3
VT0 t0 0 PULSE(0 {vdd} {4.9*per} {tr} {tr} {per-tr} {2*per})
VT1 t1 0 PULSE(0 {vdd} {5.9*per} {tr} {tr} {2*per-tr} {4*per})
VT2 t2 0 PULSE(0 {vdd} {7.9*per} {tr} {tr} {4*per-tr} {8*per})
.control
set num_threads=1
save v(xdut.sae) v(xdut.xcol.bl15) v(xdut.xcol.blb15) v(vdd)
tran 20p 60n
let half = mean(v(vdd)) / 2
meas tran ts0 when v(xdut.sae)=$&half rise=1
meas tran ts1 when v(xdut.sae)=$&half rise=2
meas tran ts2 when v(xdut.sae)=$&half rise=3
meas tran ts3 when v(xdut.sae)=$&half rise=4
meas tran ts4 when v(xdut.sae)=$&half rise=5
meas tran ts5 when v(xdut.sae)=$&half rise=6
meas tran ts6 when v(xdut.sae)=$&half rise=7
meas tran ts7 when v(xdut.sae)=$&half rise=8
meas tran b0 find v(xdut.xcol.bl15) at=$&ts0
meas tran bb0 find v(xdut.xcol.blb15) at=$&ts0
meas tran b1 find v(xdut.xcol.bl15) at=$&ts1
meas tran bb1 find v(xdut.xcol.blb15) at=$&ts1
meas tran b2 find v(xdut.xcol.bl15) at=$&ts2
meas tran bb2 find v(xdut.xcol.blb15) at=$&ts2
meas tran b3 find v(xdut.xcol.bl15) at=$&ts3
meas tran bb3 find v(xdut.xcol.blb15) at=$&ts3
meas tran b4 find v(xdut.xcol.bl15) at=$&ts4
meas tran bb4 find v(xdut.xcol.blb15) at=$&ts4
meas tran b5 find v(xdut.xcol.bl15) at=$&ts5
meas tran bb5 find v(xdut.xcol.blb15) at=$&ts5
meas tran b6 find v(xdut.xcol.bl15) at=$&ts6
meas tran bb6 find v(xdut.xcol.blb15) at=$&ts6
meas tran b7 find v(xdut.xcol.bl15) at=$&ts7
meas tran bb7 find v(xdut.xcol.blb15) at=$&ts7
let split0_mv = (b0 - bb0) * 1000
let split1_mv = (b1 - bb1) * 1000
let split2_mv = (b2 - bb2) * 1000
let split3_mv = (b3 - bb3) * 1000
let split4_mv = (b4 - bb4) * 1000
let split5_mv = (b5 - bb5) * 1000
let split6_mv = (b6 - bb6) * 1000
let split7_mv = (b7 - bb7) * 1000
print split0_mv split1_mv split2_mv split3_mv split4_mv split5_mv split6_mv split7_mv
let steps = vector(7)
let steps[0] = split1_mv - split0_mv
let steps[1] = split2_mv - split1_mv
let steps[2] = split3_mv - split2_mv
let steps[3] = split4_mv - split3_mv
let steps[4] = split5_mv - split4_mv
let steps[5] = split6_mv - split5_mv
let steps[6] = split7_mv - split6_mv
let min_step_mv = vecmin(steps)
print min_step_mv
.endc
.end

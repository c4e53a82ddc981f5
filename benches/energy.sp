* energy: read energy at typical, code 3 (row read_energy, DR11). The timed-read sequence of
* benches/timed_stim.inc: access 1 reads 0000, access 2 writes 1111, access 3 reads 1111 so
* that all four Q rise. The energy is the supply's charge over access 3's whole CLK period,
* from its edge (6*per) to the next (7*per), so the precharge restore is counted, times VDD.
* The breakdown (DR19): rt_macro takes each group of blocks' supply through a 0 V source; the
* same integral of each gives ctrl_pj (rt_ctrl), row_pj (row decoder and RWL's driver),
* slices_pj (bits 0..2), array_pj (bit 3's columns 12..14) and col_pj (the read column rt_col:
* column 15, bit 3's mux, write driver and SA, and the replica).
* The macro starts from the supply ramp (benches/ramp.inc, uic; DR20); the supply is constant
* long before access 3, so the energy is VDD times the charge. Prints read_pj.
.param per=5n tr=50p code=3 tmode=1
.param vdd=1.8
.csparam vsup={vdd}
.include ramp.inc
.include macro.inc
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
.include timed_stim.inc
* the other end of each timed source is ground here
VZ5 ts5 0 0
VZ4 ts4 0 0
VZ3 ts3 0 0
VZ2 ts2 0 0
VZ1 ts1 0 0
VZ0 ts0 0 0
VZD3 tsd3 0 0
VZD2 tsd2 0 0
VZD1 tsd1 0 0
VZD0 tsd0 0 0
VZC tscen 0 0
VZW tswen 0 0
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
.control
set num_threads=1
save i(vdd) v(q0) v(q1) v(q2) v(q3) i(v.xdut.vam_ctrl) i(v.xdut.vam_row) i(v.xdut.vam_sl)
+ i(v.xdut.vam_arr) i(v.xdut.vam_col)
tran 20p 40n uic
meas tran q_read integ i(vdd) from=30n to=35n
let read_pj = -vsup * q_read * 1e12
print read_pj
meas tran q_ctrl integ i(v.xdut.vam_ctrl) from=30n to=35n
meas tran q_row integ i(v.xdut.vam_row) from=30n to=35n
meas tran q_sl integ i(v.xdut.vam_sl) from=30n to=35n
meas tran q_arr integ i(v.xdut.vam_arr) from=30n to=35n
meas tran q_col integ i(v.xdut.vam_col) from=30n to=35n
let ctrl_pj = vsup * q_ctrl * 1e12
let row_pj = vsup * q_row * 1e12
let slices_pj = vsup * q_sl * 1e12
let array_pj = vsup * q_arr * 1e12
let col_pj = vsup * q_col * 1e12
print ctrl_pj row_pj slices_pj array_pj col_pj
.endc
.end

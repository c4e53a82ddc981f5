* energy: read energy at typical, code 3 (row read_energy, DR11). The timed-read sequence of
* benches/timed_stim.inc: access 1 reads 0000, access 2 writes 1111, access 3 reads 1111 so
* that all four Q rise. The energy is the supply's charge over access 3's whole CLK period,
* from its edge (6*per) to the next (7*per), so the precharge restore is counted, times VDD.
* VDD is a constant source here, so the energy is VDD times the charge. Prints read_pj.
.param per=5n tr=50p code=3 tmode=1
.param vdd=1.8
VDD vdd 0 {vdd}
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
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
.control
set num_threads=1
save v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3)
tran 20p 40n
meas tran q_read integ i(vdd) from=30n to=35n
let read_pj = -mean(v(vdd)) * q_read * 1e12
print read_pj
.endc
.end

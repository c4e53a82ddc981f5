* energy: read energy at typical, code 3 (row read_energy, DR11). The timed-read sequence of
* benches/timed_stim.inc: access 1 reads 0000, access 2 writes 1111, access 3 reads 1111 so
* that all four Q rise. The energy is the supply's charge over access 3's whole CLK period,
* from its edge (6*per) to the next (7*per), so the precharge restore is counted, times VDD.
* The breakdown by the lines of the architecture's energy budget (DR19, DR23-DR27): rt_macro
* takes each line's supply through a 0 V source; the same integral of each gives sa_pj (the
* four amplifiers, their Q drivers and loads' charge, the SAE latch and drive), replica_pj (RBL,
* its loads, precharge and detector, and the copy of the detector in the wordline's lead),
* rwl_pj (the replica wordline's enable and driver), dec_pj (wordline enable, predecoders and
* wordline drivers), cols_pj (the sixteen columns, mux legs and write drivers), clk_pj (clock
* buffer, flops, start pulse, ACT latch, write timer) and ps_pj (PREB, SEL/SELB, WE). They sum
* to read_pj, which the bench also prints as lines_pj for the check.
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
save i(vdd) v(q0) v(q1) v(q2) v(q3) i(v.xdut.vam_sa) i(v.xdut.vam_rep) i(v.xdut.vam_rwl)
+ i(v.xdut.vam_dec) i(v.xdut.vam_cols) i(v.xdut.vam_clk) i(v.xdut.vam_ps)
tran 20p 40n uic
meas tran q_read integ i(vdd) from=30n to=35n
let read_pj = -vsup * q_read * 1e12
print read_pj
meas tran q_sa integ i(v.xdut.vam_sa) from=30n to=35n
meas tran q_rep integ i(v.xdut.vam_rep) from=30n to=35n
meas tran q_rwl integ i(v.xdut.vam_rwl) from=30n to=35n
meas tran q_dec integ i(v.xdut.vam_dec) from=30n to=35n
meas tran q_cols integ i(v.xdut.vam_cols) from=30n to=35n
meas tran q_clk integ i(v.xdut.vam_clk) from=30n to=35n
meas tran q_ps integ i(v.xdut.vam_ps) from=30n to=35n
let sa_pj = vsup * q_sa * 1e12
let replica_pj = vsup * q_rep * 1e12
let rwl_pj = vsup * q_rwl * 1e12
let dec_pj = vsup * q_dec * 1e12
let cols_pj = vsup * q_cols * 1e12
let clk_pj = vsup * q_clk * 1e12
let ps_pj = vsup * q_ps * 1e12
let lines_pj = sa_pj + replica_pj + rwl_pj + dec_pj + cols_pj + clk_pj + ps_pj
print sa_pj replica_pj rwl_pj dec_pj cols_pj clk_pj ps_pj lines_pj
.endc
.end

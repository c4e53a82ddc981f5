* snm: read static noise margin of rt_cell (butterfly), bitlines and wordline at VDD.
* One instance, both halves swept from the same draw: first QB is forced and Q read (VTC of
* the Q inverter loaded by its access device), then Q is forced and QB read. The force is a
* source through a resistor that is switched between 1 mOhm and 1 TOhm, so one mismatch
* sample gives both curves. benches/snm.py takes the largest square in each lobe.
.include ../cells/rt_cell.spice
.param vdd=1.8
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 {vdd}
XDUT bl blb wl vdd 0 rt_cell
* the forcing level is vdd times the swept fraction u, so one sweep serves every corner
VU u 0 0
EX x 0 u 0 {vdd}
RQB x xdut.qb 1e-3
RQ x xdut.q 1e12
.control
set num_threads=1
dc vu 0 1 0.0025
wrdata snm_a.txt v(x) v(xdut.q)
alter rqb 1e12
alter rq 1e-3
dc vu 0 1 0.0025
wrdata snm_b.txt v(x) v(xdut.qb)
.endc
.end

* leakage: standby current with the clock stopped and the data held (row standby_leakage, at
* ff 105 C; DR12). The standby bench's sequence (standby_stim.inc) to the end of its clock stop:
* from a supply ramp (DR20) with the sixteen words started as pass 1 of the pattern (init_ok, of
* 64 cells, printed), a read of row 1; then CLK stops low with CEN high for 10 us and every input
* holds still. The supply current is averaged over the last microsecond of the stop
* (standby_ua), and each line of rt_macro's ammeters over the same window (sa_ua, replica_ua,
* rwl_ua, dec_ua, cols_ua, clk_ua, ps_ua). The words' read-back after such a stop is the standby bench's (standby.bits_ok,
* at every corner, DR1). Code 3.
.param per=5n code=3 gap=10u
.param vdd=1.8
* the end of the stop (standby_stim.inc: it starts at the falling edge after the read's edge)
.param tres={3.5*per+gap}
.include ramp.inc
.include macro.inc
.include standby_stim.inc
.csparam per={per}
.csparam tres={tres}
.csparam vsup={vdd}
* trapezoidal integration in this deck, as in benches/standby.sp, whose 10 us stop it took through
* about twice as fast as gear at fs (doc/failures.md). At ff 105 C this deck did not finish with
* gear within signoff's 30 minutes (the CI run of dc90831), nor with trapezoidal integration
* alone within 28 minutes (the lead's run); with the tolerance below as well it took 613 s there
* (5.96 uA, the lead's run of a copy, when the deck had its own sequence of 33 accesses)
* vntol=1e-5 (a 10 uV voltage tolerance, from 1 uV): with a stop, where leakage currents set the
* nodes, Newton took 11.6 iterations a time point over the leakage deck at ff 105 C (about 5 in
* the pattern's accesses at tt); with it that deck cut to a 1 us stop took 25,056 iterations
* against 42,028 and 244 s against 344 s, standby_ua within 0.01 % (5.9633 against 5.9629 uA);
* bypass=0, abstol=1e-9, rshunt and cshunt did not help (the lead's runs of copies,
* doc/failures.md)
.options method=trap vntol=1e-5
.control
set num_threads=1
save i(vdd) v(initok) i(v.xdut.vam_sa) i(v.xdut.vam_rep) i(v.xdut.vam_rwl) i(v.xdut.vam_dec)
+ i(v.xdut.vam_cols) i(v.xdut.vam_clk) i(v.xdut.vam_ps)
let tstop = tres
* steps of at most 5 ns: the truncation-error control sets them through the accesses; the stop,
* where nothing switches, took about 340 a microsecond at ff 105 C (a copy with a 1 us stop)
tran 100p $&tstop 0 5n uic
let ta = tres - 1.1e-6
let tb = tres - 0.1e-6
meas tran ileak avg i(vdd) from=$&ta to=$&tb
let standby_ua = -ileak * 1e6
* the lines of rt_macro's ammeters over the same window (their sum is the supply's current):
* amplifiers and SAE, replica and its copy, RWL's driver, decode and wordline drivers, the
* sixteen columns with mux and write drivers, clock and flops, PREB and SEL
let ln = vector(7)
meas tran i1 avg i(v.xdut.vam_sa) from=$&ta to=$&tb
meas tran i2 avg i(v.xdut.vam_rep) from=$&ta to=$&tb
meas tran i3 avg i(v.xdut.vam_rwl) from=$&ta to=$&tb
meas tran i4 avg i(v.xdut.vam_dec) from=$&ta to=$&tb
meas tran i5 avg i(v.xdut.vam_cols) from=$&ta to=$&tb
meas tran i6 avg i(v.xdut.vam_clk) from=$&ta to=$&tb
meas tran i7 avg i(v.xdut.vam_ps) from=$&ta to=$&tb
let sa_ua = i1 * 1e6
let replica_ua = i2 * 1e6
let rwl_ua = i3 * 1e6
let dec_ua = i4 * 1e6
let cols_ua = i5 * 1e6
let clk_ua = i6 * 1e6
let ps_ua = i7 * 1e6
print sa_ua replica_ua rwl_ua dec_ua cols_ua clk_ua ps_ua
let tinit = 2.9 * per
meas tran initv find v(initok) at=$&tinit
let init_ok = floor(initv + 0.5)
print init_ok standby_ua
.endc
.end

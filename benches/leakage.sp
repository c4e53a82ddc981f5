* leakage: standby current with the clock stopped and the data held (row standby_leakage, at
* ff 105 C; DR12). The standby bench's sequence (standby_stim.inc) to the end of its clock stop:
* from a supply ramp (DR20) with the sixteen words started as pass 1 of the pattern (init_ok, of
* 64 cells, printed), a read of row 1; then CLK stops low with CEN high for 10 us and every input
* holds still. The supply current is averaged over the last microsecond of the stop
* (standby_ua), and each group of rt_macro's ammeters over the same window (ctrl_ua, row_ua,
* slices_ua, cols_ua, col_ua). The words' read-back after such a stop is the standby bench's (standby.bits_ok,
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
save i(vdd) v(initok) i(v.xdut.vam_ctrl) i(v.xdut.vam_row) i(v.xdut.vam_sl) i(v.xdut.vam_arr)
+ i(v.xdut.vam_col)
let tstop = tres
* steps of at most 5 ns: the truncation-error control sets them through the accesses; the stop,
* where nothing switches, took about 340 a microsecond at ff 105 C (a copy with a 1 us stop)
tran 100p $&tstop 0 5n uic
let ta = tres - 1.1e-6
let tb = tres - 0.1e-6
meas tran ileak avg i(vdd) from=$&ta to=$&tb
let standby_ua = -ileak * 1e6
* the groups of rt_macro's ammeters over the same window: control, row decoder and RWL, bits
* 0..2's slices, bit 3's columns 12..14, the read column (their sum is the supply's current)
meas tran ictrl avg i(v.xdut.vam_ctrl) from=$&ta to=$&tb
meas tran irow avg i(v.xdut.vam_row) from=$&ta to=$&tb
meas tran isl avg i(v.xdut.vam_sl) from=$&ta to=$&tb
meas tran iarr avg i(v.xdut.vam_arr) from=$&ta to=$&tb
meas tran icol avg i(v.xdut.vam_col) from=$&ta to=$&tb
let ctrl_ua = ictrl * 1e6
let row_ua = irow * 1e6
let slices_ua = isl * 1e6
let cols_ua = iarr * 1e6
let col_ua = icol * 1e6
print ctrl_ua row_ua slices_ua cols_ua col_ua
let tinit = 2.9 * per
meas tran initv find v(initok) at=$&tinit
let init_ok = floor(initv + 0.5)
print init_ok standby_ua
.endc
.end

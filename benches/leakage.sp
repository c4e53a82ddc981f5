* leakage: standby current with the clock stopped and the data held (row standby_leakage, at
* ff 105 C; DR12). From a supply ramp (DR20, benches/ramp.inc), code 3. CLK rises at n*per,
* n >= 1; edges 1 and 2 are idle; access k starts at edge k+3, its inputs change at (k+2.5)*per;
* row = k mod 16, column group = k mod 4 (as in pattern_stim.inc).
*   k = 0..15   write the inverse of the pattern's first pass, D_i = (k + i + 1) mod 2
*   k = 16..31  write the first pass, D_i = (k + i) mod 2: every write flips its cell
*   k = 32      read row 0
* Then CLK stops low and every input holds still for 10 us; the supply current is averaged over
* the last microsecond of the stop (standby_ua). The words' read-back after such a stop is the
* standby bench's (standby.bits_ok, at every corner, DR1).
.param per=5n code=3
.param vdd=1.8
.param tr=50p
* the end of the stop
.param tres={35.5*per+10u}
.include ramp.inc
.include macro.inc
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
* clock: edges 1..35 (idle, idle, accesses 0..32), then stopped
VCLKW clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per} 35)
* address bit b: a train for k = 0..31 (two rounds of the sixteen words; 0 from k = 32, row 0)
VA0W a0 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 16)
VA2W a2 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 16)
VA1W a1 0 PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per} 8)
VA3W a3 0 PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per} 8)
VA4W a4 0 PULSE(0 {vdd} {6.5*per} {tr} {tr} {4*per-tr} {8*per} 4)
VA5W a5 0 PULSE(0 {vdd} {10.5*per} {tr} {tr} {8*per-tr} {16*per} 2)
* data for the writes only, D0 = D2, D1 = D3 = its complement: D0 high at k = 0, 2..14 (the
* inverse) and 17, 19..31; D1 high at k = 1, 3..15 and 16, 18..30
VD0A d0 d0b PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD0B d0b 0 PULSE(0 {vdd} {19.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1A d1 d1b PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1B d1b 0 PULSE(0 {vdd} {18.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD2 d2 d0 0
VD3 d3 d1 0
* enable: high through the ramp and edges 1, 2, and through the stop; low for k = 0..32
VCEN cen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {35.5*per} 0 {35.5*per+tr} {vdd})
* write (low) for k = 0..31
VWEN wen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {34.5*per} 0 {34.5*per+tr} {vdd})
.csparam per={per}
.csparam tres={tres}
.csparam vsup={vdd}
* trapezoidal integration in this deck, as in benches/standby.sp, whose 10 us stop it took through
* about twice as fast as gear at fs (doc/failures.md). At ff 105 C this deck did not finish with
* gear within signoff's 30 minutes (the CI run of dc90831), nor with trapezoidal integration
* alone within 28 minutes (the lead's run); with the tolerance below as well it took 613 s there
* (5.96 uA, the lead's run of a copy)
* vntol=1e-5 (a 10 uV voltage tolerance, from 1 uV): with a stop, where leakage currents set the
* nodes, Newton took 11.6 iterations a time point over the leakage deck at ff 105 C (about 5 in
* the pattern's accesses at tt); with it that deck cut to a 1 us stop took 25,056 iterations
* against 42,028 and 244 s against 344 s, standby_ua within 0.01 % (5.9633 against 5.9629 uA);
* bypass=0, abstol=1e-9, rshunt and cshunt did not help (the lead's runs of copies,
* doc/failures.md)
.options method=trap vntol=1e-5
.control
set num_threads=1
save i(vdd)
let tstop = tres
* steps of at most 5 ns: the truncation-error control sets them through the accesses, and the
* 10 us stop, where nothing switches, takes about 2,000
tran 100p $&tstop 0 5n uic
let ta = tres - 1.1e-6
let tb = tres - 0.1e-6
meas tran ileak avg i(vdd) from=$&ta to=$&tb
let standby_ua = -ileak * 1e6
print standby_ua
.endc
.end

* standby: the sixteen words read back after 10 us with the clock stopped (DR1; the project's row
* standby_retention, every corner). The sequence of standby_stim.inc: from a supply ramp (DR20)
* with the sixteen words started as pass 1 of the pattern (init_ok, of 64 cells, before the
* first access), a read of row 1 (Q known); then CLK stops low with CEN high for 10 us (gap) and
* every input holds still; then pass 1's sixteen reads, each expecting on every Q the value other
* than the one before. The words' data come from the initial condition, not from writes: the
* pattern bench shows the writes, this one what a stop does to the data (a first version wrote
* pass 1 after an opening pass of its inverse, 34 accesses against 17). Trim code 3, 200 MHz.
* Prints init_ok and bits_ok (of 64; 0 when init_ok is short of 64).
.param per=5n code=3 gap=10u
.param vdd=1.8
.include ramp.inc
.include macro.inc
.include standby_stim.inc
.csparam per={per}
.csparam gap={gap}
.csparam vsup={vdd}
* trapezoidal integration in this deck: through the 10 us stop it took 935 s at fs against more
* than 30 minutes with gear (signoff sim standby at fs, 64 bits either way where it finished;
* 594 s at tt, 895 s at ff, the lead's runs on a shared machine; doc/failures.md)
* vntol=1e-5 (a 10 uV voltage tolerance, from 1 uV): with a stop, where leakage currents set the
* nodes, Newton took 11.6 iterations a time point over the leakage deck at ff 105 C (about 5 in
* the pattern's accesses at tt); with it that deck cut to a 1 us stop took 25,056 iterations
* against 42,028 and 244 s against 344 s, standby_ua within 0.01 % (5.9633 against 5.9629 uA);
* bypass=0, abstol=1e-9, rshunt and cshunt did not help (the lead's runs of copies,
* doc/failures.md)
.options method=trap vntol=1e-5
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(initok)
* the run ends one cycle after the last read (position 16). Steps of at most 5 ns: the
* truncation-error control sets them through the accesses; through the stop a 5 ns bound took
* the deck 206 s at tt against 265 s with 2 ns, 249 s with 10 ns and over 300 s with 20 ns
* (signoff sim standby at tt, the lead's runs; 2 ns had been the best bound with gear)
let tstop = 20.1 * per + gap
tran 100p $&tstop 0 5n uic
* the cells' start, just before the first access's edge (position 0, edge 3): 1 V a cell in its
* state
let tinit = 2.9 * per
meas tran initv find v(initok) at=$&tinit
let init_ok = floor(initv + 0.5)
print init_ok
* Q is sampled at the clock edge that ends each read's cycle, (n+4)*per + gap; the read at
* position n = 1..16 is of word k = n + 17 and expects (k + i) mod 2
let half = vsup / 2
let ok = 0
let k = 18
while k < 34
  let t = (k - 17 + 4) * per + gap
  let i = 0
  while i < 4
    let want = (k + i) - 2 * floor((k + i) / 2)
    if i = 0
      meas tran qs find v(q0) at=$&t
    end
    if i = 1
      meas tran qs find v(q1) at=$&t
    end
    if i = 2
      meas tran qs find v(q2) at=$&t
    end
    if i = 3
      meas tran qs find v(q3) at=$&t
    end
    let got = qs gt half
    if got = want
      let ok = ok + 1
    else
      echo "miss: read $&k bit $&i"
    end
    let i = i + 1
  end
  let k = k + 1
end
let bits_ok = ok
if init_ok < 64
  echo "only $&init_ok of the 64 cells started as pass 1: bits_ok set to 0"
  let bits_ok = 0
end
print bits_ok
.endc
.end

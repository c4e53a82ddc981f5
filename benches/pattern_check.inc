* The pattern's check, shared by the pattern and ripple benches (sequence: pattern_stim.inc):
* runs the transient from the supply ramp (uic, DR20), checks that the sixteen words started as
* the inverse of pass 1 (init_ok, of 64 cells, before the first write), counts the bits read
* right in passes 1 and 2 (bits_ok, of 128; each miss is echoed into the run's log; 0 when
* init_ok is short of 64, for then a write may not have flipped its cell) and checks that Q
* holds through idle accesses and writes (q_hold_ok). Needs .csparam per (the CLK period), gap
* (the clock stop before pass 1's reads, 0 in both benches) and vsup (the corner's supply) in the
* deck.
* Trapezoidal integration in both decks (as in the standby and leakage decks): the pattern's
* first 25 accesses at tt (its sequence then opened with sixteen writes) took 151 s and 12,858
* Newton iterations against 214 s and 18,817 with gear, the read of row 0 moving Q 46 ps later
* (70 ps later than gear at reltol 5e-4), against the check's sampling at the next clock edge,
* 0.7 ns or more after Q settles (ss: access 3.98 ns in the CI run of 2a120c7, against 5 ns here
* and 4.6875 ns in ripple) (a copy of this deck cut at 140 ns, signoff sim at tt, the lead's
* runs). Not looser: with reltol=2e-3 as well whole words were read wrong at tt and fs
* (doc/failures.md). vntol=1e-5, as in the standby and leakage decks: the same copy took 132 s
* against 151 s, the read's Q edge within 2 ps.
.options method=trap vntol=1e-5
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(initok) v(vdd) v(clk)
* the run ends one cycle after the last read's cycle (k = 66). Steps of at most 5 ns: the
* truncation-error control keeps them to tens of picoseconds through the accesses (with gear,
* 12,359 time points in 430 ns at tt, 768 s, the lead's run of signoff sim pattern with rusage)
let tstop = 70.1 * per + gap
tran 100p $&tstop 0 5n uic
* the cells' start, just before the first write's edge (k = 2, edge 5): 1 V a cell in its state
let tinit = 4.9 * per
meas tran initv find v(initok) at=$&tinit
let init_ok = floor(initv + 0.5)
print init_ok
* Q is sampled at the clock edge that ends each read's cycle, (k+4)*per; pass 1 reads k = 18..33
* and expects (k + i) mod 2, pass 2 reads k = 51..66 and expects (k + i + 1) mod 2
let half = vsup / 2
let ok = 0
let k = 18
while k < 67
  if k = 34
    let k = 51
  end
  let inv = 0
  if k > 50
    let inv = 1
  end
  let t = (k + 4) * per + gap
  let i = 0
  while i < 4
    let want = (k + i + inv) - 2 * floor((k + i + inv) / 2)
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
  echo "only $&init_ok of the 64 cells started as the inverse of pass 1: bits_ok set to 0"
  let bits_ok = 0
end
print bits_ok
* Q must hold the last read through the idle access and the writes after it: from edge 4
* (k = 0's read) to edge 21 (k = 18), and from edge 37 (k = 33's read) to edge 54 (k = 51),
* each Q's swing stays under 10 % of half the supply
let q_hold_ok = 1
let lim = 0.1 * half
let w = 0
while w < 2
  let ta = 4 * per
  let tb = 21 * per + gap
  if w = 1
    let ta = 37 * per + gap
    let tb = 54 * per + gap
  end
  meas tran q0max max v(q0) from=$&ta to=$&tb
  meas tran q0min min v(q0) from=$&ta to=$&tb
  meas tran q1max max v(q1) from=$&ta to=$&tb
  meas tran q1min min v(q1) from=$&ta to=$&tb
  meas tran q2max max v(q2) from=$&ta to=$&tb
  meas tran q2min min v(q2) from=$&ta to=$&tb
  meas tran q3max max v(q3) from=$&ta to=$&tb
  meas tran q3min min v(q3) from=$&ta to=$&tb
  if q0max - q0min > lim
    let q_hold_ok = 0
    echo "q0 moved between $&ta s and $&tb s"
  end
  if q1max - q1min > lim
    let q_hold_ok = 0
    echo "q1 moved between $&ta s and $&tb s"
  end
  if q2max - q2min > lim
    let q_hold_ok = 0
    echo "q2 moved between $&ta s and $&tb s"
  end
  if q3max - q3min > lim
    let q_hold_ok = 0
    echo "q3 moved between $&ta s and $&tb s"
  end
  let w = w + 1
end
print q_hold_ok
* the supply, CLK and Q through the run, for the datasheet's plot of reads under ripple
* (scripts/datasheet.py reads it from the sign-off run's folder; never committed)
wrdata pattern_wave.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3)
.endc

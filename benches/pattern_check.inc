* The pattern's check, shared by the pattern and ripple benches (sequence: pattern_stim.inc):
* runs the transient from the supply ramp (uic, DR20), counts the bits read right in passes 1
* and 2 (bits_ok, of 128; each miss is echoed into the run's log) and checks that Q holds through
* idle accesses and writes (q_hold_ok). Needs .csparam per (the CLK period), gap (the clock stop
* before pass 1's reads, 0 in both benches; benches/standby.sp has one) and vsup (the corner's
* supply) in the deck.
* Trapezoidal integration in both decks (as in the standby and leakage decks): the pattern's
* first 25 accesses at tt took 151 s and 12,858 Newton iterations against 214 s and 18,817 with
* gear, the read of k = 16 moving Q 46 ps later (70 ps later than gear at reltol 5e-4), against
* the check's sampling at the next clock edge, a nanosecond or more after Q settles (a copy of
* this deck cut at 140 ns, signoff sim at tt, the lead's runs; doc/failures.md)
.options method=trap
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3)
* the run ends one cycle after the last read's cycle (k = 82). Steps of at most 5 ns: the
* truncation-error control keeps them to tens of picoseconds through the accesses (12,359 time
* points in 430 ns at tt, 768 s, the lead's run of signoff sim pattern with rusage)
let tstop = 86.1 * per + gap
tran 100p $&tstop 0 5n uic
* Q is sampled at the clock edge that ends each read's cycle, (k+4)*per; pass 1 reads k = 34..49
* and expects (k + i) mod 2, pass 2 reads k = 67..82 and expects (k + i + 1) mod 2
let half = vsup / 2
let ok = 0
let k = 34
while k < 83
  if k = 50
    let k = 67
  end
  let inv = 0
  if k > 66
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
print bits_ok
* Q must hold the last read through the idle access and the writes after it: from edge 20
* (k = 16's read) to edge 37 (k = 34), and from edge 53 (k = 49's read) to edge 70 (k = 67),
* each Q's swing stays under 10 % of half the supply
let q_hold_ok = 1
let lim = 0.1 * half
let w = 0
while w < 2
  let ta = 20 * per
  let tb = 37 * per + gap
  if w = 1
    let ta = 53 * per + gap
    let tb = 70 * per + gap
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
.endc

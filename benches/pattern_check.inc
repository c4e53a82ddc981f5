* The pattern's check, shared by the pattern and ripple benches: runs the transient, counts the
* bits read right (bits_ok, of 128) and checks that Q holds through writes (q_hold_ok).
* Needs .csparam per (the CLK period) in the deck.
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd)
* the run ends one cycle after the last read's cycle
let tstop = 68.1 * per
tran 100p $&tstop
* Q is sampled at the clock edge that ends each read's cycle, (k+4)*per
let half = mean(v(vdd))/2
let ok = 0
let k = 16
while k < 65
  if k = 32
    let k = 49
  end
  let t = (k + 4) * per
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
print bits_ok
* Q must hold the last read (k = 31) through the idle access and the writes k = 32..48:
* from edge 35 to edge 52 each Q stays on its rail
let ta = 35 * per
let tb = 52 * per
meas tran q0max max v(q0) from=$&ta to=$&tb
meas tran q0min min v(q0) from=$&ta to=$&tb
meas tran q1max max v(q1) from=$&ta to=$&tb
meas tran q1min min v(q1) from=$&ta to=$&tb
meas tran q2max max v(q2) from=$&ta to=$&tb
meas tran q2min min v(q2) from=$&ta to=$&tb
meas tran q3max max v(q3) from=$&ta to=$&tb
meas tran q3min min v(q3) from=$&ta to=$&tb
let lim = 0.1 * half
let q_hold_ok = 1
if q0max - q0min > lim
  let q_hold_ok = 0
end
if q1max - q1min > lim
  let q_hold_ok = 0
end
if q2max - q2min > lim
  let q_hold_ok = 0
end
if q3max - q3min > lim
  let q_hold_ok = 0
end
print q_hold_ok
.endc

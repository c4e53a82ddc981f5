* leakage: standby current with the clock stopped and the data held (row standby_leakage, at
* ff 105 C; DR1, DR12), and the words read back after the stop (standby.bits_ok, every corner:
* the same deck runs as the bench standby).
* Accesses k = 0..15 write the pattern's first pass (row k, column group k mod 4,
* D_i = (k + i) mod 2). Then CLK stops low and every input holds still for 10 us; the supply
* current is averaged over the last microsecond of the stop (standby_ua). Then the clock
* resumes and reads m = 0..15 read the sixteen words back (bits_ok, of 64).
.param per=5n tr=50p code=3
.param vdd=1.8
* the first edge after the stop
.param tres={18.5*per+10u}
VDD vdd 0 {vdd}
.include macro.inc
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
* clock: edges 1..18 (idle, idle, writes 0..15), stop, then edges tres + m*per for reads 0..15
VCLKW clk ckr PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per} 18)
VCLKR ckr 0 PULSE(0 {vdd} {tres} {tr} {tr} {per/2-tr} {per} 17)
* address bit b of the access index: a write-phase train in series with a read-phase train
VA0W a0 a0r PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VA0R a0r 0 PULSE(0 {vdd} {tres+0.5*per} {tr} {tr} {per-tr} {2*per} 8)
VA2W a2 a2r PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VA2R a2r 0 PULSE(0 {vdd} {tres+0.5*per} {tr} {tr} {per-tr} {2*per} 8)
VA1W a1 a1r PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per} 4)
VA1R a1r 0 PULSE(0 {vdd} {tres+1.5*per} {tr} {tr} {2*per-tr} {4*per} 4)
VA3W a3 a3r PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per} 4)
VA3R a3r 0 PULSE(0 {vdd} {tres+1.5*per} {tr} {tr} {2*per-tr} {4*per} 4)
VA4W a4 a4r PULSE(0 {vdd} {6.5*per} {tr} {tr} {4*per-tr} {8*per} 2)
VA4R a4r 0 PULSE(0 {vdd} {tres+3.5*per} {tr} {tr} {4*per-tr} {8*per} 2)
VA5W a5 a5r PULSE(0 {vdd} {10.5*per} {tr} {tr} {8*per-tr} {16*per} 1)
VA5R a5r 0 PULSE(0 {vdd} {tres+7.5*per} {tr} {tr} {8*per-tr} {16*per} 1)
* data for the writes only: D0 = D2 = k mod 2, D1 = D3 = its complement
VD0 d0 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD2 d2 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1 d1 0 PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD3 d3 0 PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per} 8)
VCEN cen 0 PWL(0 {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {18.5*per} 0 {18.5*per+tr} {vdd}
+ {tres-0.5*per} {vdd} {tres-0.5*per+tr} 0 {tres+15.5*per} 0 {tres+15.5*per+tr} {vdd})
VWEN wen 0 PWL(0 {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {18.5*per} 0 {18.5*per+tr} {vdd})
.csparam per={per}
.csparam tres={tres}
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd) i(vdd)
let tstop = tres + 17 * per
tran 100p $&tstop 0 1n
let ta = tres - 1.1e-6
let tb = tres - 0.1e-6
meas tran ileak avg i(vdd) from=$&ta to=$&tb
let standby_ua = -ileak * 1e6
print standby_ua
let half = mean(v(vdd)) / 2
let ok = 0
let m = 0
while m < 16
  let t = tres + (m + 1) * per
  meas tran qs0 find v(q0) at=$&t
  meas tran qs1 find v(q1) at=$&t
  meas tran qs2 find v(q2) at=$&t
  meas tran qs3 find v(q3) at=$&t
  let ok = ok + ((qs0 gt half) eq (m - 2 * floor(m / 2)))
  let ok = ok + ((qs1 gt half) eq (m + 1 - 2 * floor((m + 1) / 2)))
  let ok = ok + ((qs2 gt half) eq (m - 2 * floor(m / 2)))
  let ok = ok + ((qs3 gt half) eq (m + 1 - 2 * floor((m + 1) / 2)))
  let m = m + 1
end
let bits_ok = ok
print bits_ok
.endc
.end

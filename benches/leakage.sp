* leakage: standby current with the clock stopped and the data held (row standby_leakage, at
* ff 105 C; DR1, DR12), and the words read back after the stop (standby.bits_ok, every corner:
* the same deck runs as the bench standby). From a supply ramp (DR20, benches/ramp.inc), code 3.
* CLK rises at n*per, n >= 1; edges 1 and 2 are idle; access k starts at edge k+3, its inputs
* change at (k+2.5)*per; row = k mod 16, column group = k mod 4 (as in pattern_stim.inc).
*   k = 0..15   write the inverse of the pattern's first pass, D_i = (k + i + 1) mod 2: sets
*               every cell of the sixteen words opposite to the next pass
*   k = 16..31  write the first pass, D_i = (k + i) mod 2: every write flips its cell
*   k = 32      read row 0 (not checked): Q_i = i mod 2, a known Q before the stop
* Then CLK stops low and every input holds still for 10 us; the supply current is averaged over
* the last microsecond of the stop (standby_ua). Then the clock resumes at tres and reads
* m = 0..15 read rows (m + 1) mod 16, expecting (m + 1 + i) mod 2 (bits_ok, of 64): the first
* expects 1 - i mod 2 against Q's i mod 2, and each read after it the other word of the
* checkerboard, so every read changes each Q.
.param per=5n code=3
.param vdd=1.8
.param tr=50p
* the first edge after the stop
.param tres={35.5*per+10u}
.include ramp.inc
.include macro.inc
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
* clock: edges 1..35 (idle, idle, accesses 0..32), stop, then edges tres + m*per for reads 0..15
* and one more
VCLKW clk ckr PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per} 35)
VCLKR ckr 0 PULSE(0 {vdd} {tres} {tr} {tr} {per/2-tr} {per} 17)
* address bit b: a train for k = 0..31 (two rounds of the sixteen words; 0 from k = 32, row 0) in
* series with a read-back train, bit b of m + 1, high first at m = 2^b - 1
VA0W a0 a0r PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 16)
VA0R a0r 0 PULSE(0 {vdd} {tres-0.5*per} {tr} {tr} {per-tr} {2*per} 8)
VA2W a2 a2r PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 16)
VA2R a2r 0 PULSE(0 {vdd} {tres-0.5*per} {tr} {tr} {per-tr} {2*per} 8)
VA1W a1 a1r PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per} 8)
VA1R a1r 0 PULSE(0 {vdd} {tres+0.5*per} {tr} {tr} {2*per-tr} {4*per} 4)
VA3W a3 a3r PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per} 8)
VA3R a3r 0 PULSE(0 {vdd} {tres+0.5*per} {tr} {tr} {2*per-tr} {4*per} 4)
VA4W a4 a4r PULSE(0 {vdd} {6.5*per} {tr} {tr} {4*per-tr} {8*per} 4)
VA4R a4r 0 PULSE(0 {vdd} {tres+2.5*per} {tr} {tr} {4*per-tr} {8*per} 2)
VA5W a5 a5r PULSE(0 {vdd} {10.5*per} {tr} {tr} {8*per-tr} {16*per} 2)
VA5R a5r 0 PULSE(0 {vdd} {tres+6.5*per} {tr} {tr} {8*per-tr} {16*per} 1)
* data for the writes only, D0 = D2, D1 = D3 = its complement: D0 high at k = 0, 2..14 (the
* inverse) and 17, 19..31; D1 high at k = 1, 3..15 and 16, 18..30
VD0A d0 d0b PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD0B d0b 0 PULSE(0 {vdd} {19.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1A d1 d1b PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1B d1b 0 PULSE(0 {vdd} {18.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD2 d2 d0 0
VD3 d3 d1 0
* enable: high through the ramp and edges 1, 2; low for k = 0..32 and for the read-back
VCEN cen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {35.5*per} 0 {35.5*per+tr} {vdd}
+ {tres-0.5*per} {vdd} {tres-0.5*per+tr} 0 {tres+15.5*per} 0 {tres+15.5*per+tr} {vdd})
* write (low) for k = 0..31
VWEN wen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {34.5*per} 0 {34.5*per+tr} {vdd})
.csparam per={per}
.csparam tres={tres}
.csparam vsup={vdd}
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) i(vdd)
let tstop = tres + 17 * per
* steps of at most 1 ns: the 10 us stop is then about 10,000 steps
tran 1n $&tstop 0 1n uic
let ta = tres - 1.1e-6
let tb = tres - 0.1e-6
meas tran ileak avg i(vdd) from=$&ta to=$&tb
let standby_ua = -ileak * 1e6
print standby_ua
let half = vsup / 2
let ok = 0
let m = 0
while m < 16
  let t = tres + (m + 1) * per
  let i = 0
  while i < 4
    let want = (m + 1 + i) - 2 * floor((m + 1 + i) / 2)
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
      echo "miss: read-back $&m bit $&i"
    end
    let i = i + 1
  end
  let m = m + 1
end
let bits_ok = ok
print bits_ok
.endc
.end

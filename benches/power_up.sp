* power_up: the supply ramps from 0 V over four clock periods (20 ns) with CEN high and the clock
* running, then two idle cycles (DR20). No wordline (WL0..WL15), nor RWL, nor SAE may rise above
* 10 % of the supply from t = 0 to the first access's edge; prints the highest level of each as
* a percentage of the corner's supply (wl_max_pct over the sixteen wordlines, rwl_max_pct,
* sae_max_pct, and lines_max_pct, the highest of the three) and when it was reached (..._ns);
* idle_max_pct is the highest of them all from the end of the ramp to the first access.
* Then the first accesses must write and read right, at code 3, 5 ns clock. X is row 15, column
* group 3 (A5..A0 all high: column 15 of bit 3, the farthest from the decoder), Y is row 0, group 0
* (all low); word W is D3..D0 = 0101, ~W = 1010. Access j starts at edge j+6 (CLK rises at n*per,
* n >= 0), its inputs change at (j+5.5)*per:
*   j = 0 write W at X, j = 1 write ~W at Y    (set the two words; their state before is unknown)
*   j = 2 read Y (not checked)                 (Q = ~W, a known Q)
*   j = 3 read X, expects W                    (Q was ~W)
*   j = 4 write ~W at X                        (flips X)
*   j = 5 read X, expects ~W                   (Q was W)
*   j = 6 write W at Y                         (flips Y)
*   j = 7 read Y, expects W                    (Q was ~W)
* Prints bits_ok (of 12). The inputs come from drivers already powered: from t = 0 they swing
* the full corner supply (CLK running, CEN high, A and D at the first access's levels).
.param per=5n code=3 tr=50p
.param vdd=1.8
.include ramp.inc
.param tramp={4*per}
.include macro.inc
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
* the clock runs from t = 0: edges at n*per, n >= 0
VCLK clk 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
* address: all six bits alike, high (X) for j = 0 and 3..5
VA0 a0 0 PWL(0 {vdd} {6.5*per} {vdd} {6.5*per+tr} 0 {8.5*per} 0 {8.5*per+tr} {vdd}
+ {11.5*per} {vdd} {11.5*per+tr} 0)
VA1 a1 a0 0
VA2 a2 a0 0
VA3 a3 a0 0
VA4 a4 a0 0
VA5 a5 a0 0
* data: D0 = D2 high for W (j = 0, 6), D1 = D3 high for ~W (j = 1, 4); low otherwise
VD0 d0 0 PWL(0 {vdd} {6.5*per} {vdd} {6.5*per+tr} 0 {11.5*per} 0 {11.5*per+tr} {vdd}
+ {12.5*per} {vdd} {12.5*per+tr} 0)
VD2 d2 d0 0
VD1 d1 0 PWL(0 0 {6.5*per} 0 {6.5*per+tr} {vdd} {7.5*per} {vdd} {7.5*per+tr} 0
+ {9.5*per} 0 {9.5*per+tr} {vdd} {10.5*per} {vdd} {10.5*per+tr} 0)
VD3 d3 d1 0
* enable: high through the ramp and the idle edges 4 and 5, low for j = 0..7
VCEN cen 0 PWL(0 {vdd} {5.5*per} {vdd} {5.5*per+tr} 0 {13.5*per} 0 {13.5*per+tr} {vdd})
* write (low) for j = 0, 1, 4, 6
VWEN wen 0 PWL(0 {vdd} {5.5*per} {vdd} {5.5*per+tr} 0 {7.5*per} 0 {7.5*per+tr} {vdd}
+ {9.5*per} {vdd} {9.5*per+tr} 0 {10.5*per} 0 {10.5*per+tr} {vdd}
+ {11.5*per} {vdd} {11.5*per+tr} 0 {12.5*per} 0 {12.5*per+tr} {vdd})
.csparam per={per}
.csparam vsup={vdd}
.csparam tramp={tramp}
* trapezoidal integration and vntol=1e-5, as in the pattern, standby and leakage decks, whose
* checks are of logic levels too (doc/failures.md)
.options method=trap vntol=1e-5
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(xdut.rwl) v(xdut.sae)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14)
+ v(xdut.wl15)
* the run ends one cycle after the last read's cycle (j = 7)
let tstop = 14.1 * per
tran 50p $&tstop uic
* the power-up window: t = 0 to the first access's edge, 6*per; each line's highest level in it
* and the time of that level
let tw = 6 * per
let win = time le tw
let wl_max = -1
let r = 0
while r < 16
  let lv = v(xdut.wl$&r) * win
  let lmax = vecmax(lv)
  if lmax > wl_max
    let wl_max = lmax
    let wl_at = vecmax(time * win * (lv ge lmax))
    let wl_row = r
  end
  let r = r + 1
end
let lv = v(xdut.rwl) * win
let rwl_max = vecmax(lv)
let rwl_at = vecmax(time * win * (lv ge rwl_max))
let lv = v(xdut.sae) * win
let sae_max = vecmax(lv)
let sae_at = vecmax(time * win * (lv ge sae_max))
let wl_max_pct = 100 * wl_max / vsup
let rwl_max_pct = 100 * rwl_max / vsup
let sae_max_pct = 100 * sae_max / vsup
let wl_max_ns = wl_at * 1e9
let rwl_max_ns = rwl_at * 1e9
let sae_max_ns = sae_at * 1e9
let lines_max_pct = wl_max_pct
if rwl_max_pct > lines_max_pct
  let lines_max_pct = rwl_max_pct
end
if sae_max_pct > lines_max_pct
  let lines_max_pct = sae_max_pct
end
echo "highest wordline in the power-up window: WL$&wl_row"
* the same lines from the end of the ramp to the first access's edge only (the idle cycles)
let win2 = (time ge tramp) * win
let idle_max = vecmax(v(xdut.rwl) * win2)
if vecmax(v(xdut.sae) * win2) > idle_max
  let idle_max = vecmax(v(xdut.sae) * win2)
end
let r = 0
while r < 16
  if vecmax(v(xdut.wl$&r) * win2) > idle_max
    let idle_max = vecmax(v(xdut.wl$&r) * win2)
  end
  let r = r + 1
end
let idle_max_pct = 100 * idle_max / vsup
print wl_max_pct
print wl_max_ns
print rwl_max_pct
print rwl_max_ns
print sae_max_pct
print sae_max_ns
print lines_max_pct
print idle_max_pct
* the three checked reads, sampled at the edge that ends each read's cycle, (j+7)*per
let half = vsup / 2
let ok = 0
let j = 3
while j < 8
  let t = (j + 7) * per
  meas tran qs0 find v(q0) at=$&t
  meas tran qs1 find v(q1) at=$&t
  meas tran qs2 find v(q2) at=$&t
  meas tran qs3 find v(q3) at=$&t
* W = 0101 at j = 3 and 7, ~W = 1010 at j = 5
  let w0 = 1
  if j = 5
    let w0 = 0
  end
  let w1 = 1 - w0
  let hit = ((qs0 gt half) eq w0) + ((qs1 gt half) eq w1) + ((qs2 gt half) eq w0) + ((qs3 gt half) eq w1)
  if hit < 4
    echo "miss: read $&j, $&hit bits of 4 right"
  end
  let ok = ok + hit
  let j = j + 2
end
let bits_ok = ok
print bits_ok
.endc
.end

* wflip: a short write-and-read check of one word in column group 3 (A5..A0 all high: row 15, and
* bit 3's column 15, in rt_col, the farthest from the row decoder), from a supply ramp (DR20),
* code 3, 5 ns clock. Word W is D3..D0 = 0101, ~W = 1010. CLK rises at n*per, n >= 1; edges 1 and
* 2 are idle; access j starts at edge j+3, its inputs change at (j+2.5)*per:
*   j = 0 write ~W (sets the word; its state before is unknown)
*   j = 1 read, not checked (Q = ~W, a known Q)
*   j = 2 write W (flips every bit), j = 3 read, expects W (Q was ~W)
*   j = 4 write ~W (flips every bit), j = 5 read, expects ~W (Q was W)
* Prints bits_ok (of 8); a write path that cannot pull one side of a bit fails one of the reads.
* The [[fault]] wdrv_bit0_we_cut in signoff/sram.toml runs it at tt on a copy of the project with
* tests/faults/wdrv_bit0_we_cut.patch applied (bit 0 never written), where it must fall below 8.
.param per=5n code=3 tr=50p
.param vdd=1.8
.include ramp.inc
.include macro.inc
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* address: row 15, column group 3, ramped with the supply
VA0 a0 0 PWL(0 0 {tramp} {vdd})
VA1 a1 a0 0
VA2 a2 a0 0
VA3 a3 a0 0
VA4 a4 a0 0
VA5 a5 a0 0
* data: D0 = D2 high for W (j = 2), D1 = D3 high for ~W (j = 0, 4); low otherwise
VD0 d0 0 PWL(0 0 {4.5*per} 0 {4.5*per+tr} {vdd} {5.5*per} {vdd} {5.5*per+tr} 0)
VD2 d2 d0 0
VD1 d1 0 PWL(0 0 {2.5*per} 0 {2.5*per+tr} {vdd} {3.5*per} {vdd} {3.5*per+tr} 0
+ {6.5*per} 0 {6.5*per+tr} {vdd} {7.5*per} {vdd} {7.5*per+tr} 0)
VD3 d3 d1 0
* enable: high through the ramp and edges 1, 2; low for j = 0..5
VCEN cen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {8.5*per} 0 {8.5*per+tr} {vdd})
* write (low) at j = 0, 2, 4
VWEN wen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {3.5*per} 0 {3.5*per+tr} {vdd}
+ {4.5*per} {vdd} {4.5*per+tr} 0 {5.5*per} 0 {5.5*per+tr} {vdd}
+ {6.5*per} {vdd} {6.5*per+tr} 0 {7.5*per} 0 {7.5*per+tr} {vdd})
.csparam per={per}
.csparam vsup={vdd}
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3)
* the run ends one cycle after the last read's cycle (j = 5)
let tstop = 9.1 * per
tran 50p $&tstop uic
* Q sampled at the edge that ends each read's cycle, (j+4)*per
let half = vsup / 2
let ok = 0
let j = 3
while j < 6
  let t = (j + 4) * per
  meas tran qs0 find v(q0) at=$&t
  meas tran qs1 find v(q1) at=$&t
  meas tran qs2 find v(q2) at=$&t
  meas tran qs3 find v(q3) at=$&t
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

* altread: back-to-back reads of two complementary words, so that every sense amplifier decides
* the other way at every read and each decision starts from the reset that the one before left.
* The two words are in column group 3 (A1 A0 = 11), bit 3 in column 15 inside rt_col: W in row
* 15 (A5..A2 = 1111) and ~W in row 12 (1100), W = Q3..Q0 = 1010, ~W = 0101. Both are set by
* initial conditions on their cells (.ic, a 0.4 V lead of the node to be high) that the supply
* ramp resolves; initok counts the 8 cells found so before the first read.
* Every input (CLK, CEN, WEN, A5..A0, D3..D0) comes through a sky130_fd_sc_hd__buf_2 on the
* macro's supply from a 100 ps edge, and changes on CLK's fall, as a processor's flops would
* drive the pins. The trim code is a static level.
* CLK rises at n*per, n >= 1; edges 1 and 2 are idle (CEN high); read j (j = 0..7) starts at edge
* j+3, its address changing at (j+2.5)*per: j even reads W, j odd reads ~W. Read 0 is not
* checked (it gives a known Q); reads 1..7 are, each expecting on every Q the value other than
* the one before: 28 bits.
* Prints bits_ok (of 28), and for each amplifier (bit b, the slices' rt_sa for b = 0..2, rt_col's
* for b = 3) at the rise of SAE (10 % of VDD, the tail still off) in each checked read: its
* outputs ON and OP, its inner nodes X1, X2 and T, and its data lines' split, echoed read by
* read; as figures onop_min_v (the lower of ON and OP, the least over the reads and bits),
* onop_mv and x12_mv (the largest |ON - OP| and |X1 - X2|), x_min_v and t_min_v (the least
* level of X1 or X2, and of T). The reset's time: reset_ns, the longest from SAE's fall (50 %) to
* ON and OP both within 20 mV of VDD (the larger over the bits, after reads 1..6, each followed
* by a checked read), against window_ns, the least time from SAE's fall to its next rise.
* The rows sa_history (bits_ok) and sa_reset (onop_mv) run it at ss with 4 fixed mismatch seeds,
* code 3 (signoff/sram.toml).
.param per=5n code=3 tr=100p
.param vdd=1.8
.include ramp.inc
.include macro.inc
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
* the sources, then one buf_2 for each pin
VCLK sclk 0 PULSE(0 {vdd} {per-tr/2} {tr} {tr} {per/2-tr} {per})
* A5 A4 A1 A0 high (ramped with the supply); A3 = A2 high for W (j even), low for ~W (j odd)
VAH sah 0 PWL(0 0 {tramp} {vdd})
VA2 sa2 0 PWL(0 0 {tramp} {vdd} {3.5*per} {vdd} {3.5*per+tr} 0 {4.5*per} 0 {4.5*per+tr} {vdd}
+ {5.5*per} {vdd} {5.5*per+tr} 0 {6.5*per} 0 {6.5*per+tr} {vdd} {7.5*per} {vdd} {7.5*per+tr} 0
+ {8.5*per} 0 {8.5*per+tr} {vdd} {9.5*per} {vdd} {9.5*per+tr} 0)
* D low throughout (no write); WEN high throughout
VDL sdl 0 0
VWEN swen 0 PWL(0 0 {tramp} {vdd})
* CEN high through the ramp and edges 1, 2; low for reads 0..7; high after
VCEN scen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {10.5*per} 0 {10.5*per+tr} {vdd})
XBCLK sclk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
XBCEN scen 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2
XBWEN swen 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
XBA5 sah 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
XBA4 sah 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
XBA3 sa2 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
XBA2 sa2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
XBA1 sah 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
XBA0 sah 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
XBD3 sdl 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
XBD2 sdl 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
XBD1 sdl 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
XBD0 sdl 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
* the two words: row 15 holds W (bit i = 1 for i odd), row 12 holds ~W
.ic v(xdut.xb0.xcol3.xc15.qb)=0.4 v(xdut.xb0.xcol3.xc15.q)=0
.ic v(xdut.xb1.xcol3.xc15.q)=0.4 v(xdut.xb1.xcol3.xc15.qb)=0
.ic v(xdut.xb2.xcol3.xc15.qb)=0.4 v(xdut.xb2.xcol3.xc15.q)=0
.ic v(xdut.xcol.xc15_q)=0.4 v(xdut.xcol.xc15_qb)=0
.ic v(xdut.xb0.xcol3.xc12.q)=0.4 v(xdut.xb0.xcol3.xc12.qb)=0
.ic v(xdut.xb1.xcol3.xc12.qb)=0.4 v(xdut.xb1.xcol3.xc12.q)=0
.ic v(xdut.xb2.xcol3.xc12.q)=0.4 v(xdut.xb2.xcol3.xc12.qb)=0
.ic v(xdut.xcol.xc12_qb)=0.4 v(xdut.xcol.xc12_q)=0
BINITOK initok 0 V=u(v(xdut.xb0.xcol3.xc15.qb)-v(xdut.xb0.xcol3.xc15.q))+
+ u(v(xdut.xb1.xcol3.xc15.q)-v(xdut.xb1.xcol3.xc15.qb))+
+ u(v(xdut.xb2.xcol3.xc15.qb)-v(xdut.xb2.xcol3.xc15.q))+
+ u(v(xdut.xcol.xc15_q)-v(xdut.xcol.xc15_qb))+
+ u(v(xdut.xb0.xcol3.xc12.q)-v(xdut.xb0.xcol3.xc12.qb))+
+ u(v(xdut.xb1.xcol3.xc12.qb)-v(xdut.xb1.xcol3.xc12.q))+
+ u(v(xdut.xb2.xcol3.xc12.q)-v(xdut.xb2.xcol3.xc12.qb))+
+ u(v(xdut.xcol.xc12_qb)-v(xdut.xcol.xc12_q))
.csparam per={per}
.csparam vsup={vdd}
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(initok)
+ v(xdut.xb0.xsa.on) v(xdut.xb0.xsa.op) v(xdut.xb1.xsa.on) v(xdut.xb1.xsa.op)
+ v(xdut.xb2.xsa.on) v(xdut.xb2.xsa.op) v(xdut.xcol.xsa_on) v(xdut.xcol.xsa_op)
+ v(xdut.xb0.xsa.x1) v(xdut.xb0.xsa.x2) v(xdut.xb1.xsa.x1) v(xdut.xb1.xsa.x2)
+ v(xdut.xb2.xsa.x1) v(xdut.xb2.xsa.x2) v(xdut.xcol.xsa_x1) v(xdut.xcol.xsa_x2)
+ v(xdut.xb0.xsa.t) v(xdut.xb1.xsa.t) v(xdut.xb2.xsa.t) v(xdut.xcol.xsa_t)
+ v(xdut.xb0.dl) v(xdut.xb0.dlb) v(xdut.xb1.dl) v(xdut.xb1.dlb) v(xdut.xb2.dl) v(xdut.xb2.dlb)
+ v(xdut.xcol.dl) v(xdut.xcol.dlb)
* the run ends one cycle after the last read's cycle (j = 7)
let tstop = 11.1 * per
tran 20p $&tstop uic
let tinit = 2.9 * per
meas tran initv find v(initok) at=$&tinit
let init_ok = floor(initv + 0.5)
print init_ok
let half = vsup / 2
let lo = vsup / 10
let ok = 0
let onop_lo = vector(4)
let onop_d = vector(4) * 0
let x12_d = vector(4) * 0
let t_lo = vector(4)
let x_lo = vector(4)
* the lower of ON and OP of each amplifier
let m0 = v(xdut.xb0.xsa.on) * (v(xdut.xb0.xsa.on) lt v(xdut.xb0.xsa.op)) + v(xdut.xb0.xsa.op) * (v(xdut.xb0.xsa.on) ge v(xdut.xb0.xsa.op))
let m1 = v(xdut.xb1.xsa.on) * (v(xdut.xb1.xsa.on) lt v(xdut.xb1.xsa.op)) + v(xdut.xb1.xsa.op) * (v(xdut.xb1.xsa.on) ge v(xdut.xb1.xsa.op))
let m2 = v(xdut.xb2.xsa.on) * (v(xdut.xb2.xsa.on) lt v(xdut.xb2.xsa.op)) + v(xdut.xb2.xsa.op) * (v(xdut.xb2.xsa.on) ge v(xdut.xb2.xsa.op))
let m3 = v(xdut.xcol.xsa_on) * (v(xdut.xcol.xsa_on) lt v(xdut.xcol.xsa_op)) + v(xdut.xcol.xsa_op) * (v(xdut.xcol.xsa_on) ge v(xdut.xcol.xsa_op))
let vrs = vsup - 0.02
let rs_max = 0
let win_min = per
let onop_lo[0] = vsup * 2
let onop_lo[1] = vsup * 2
let onop_lo[2] = vsup * 2
let onop_lo[3] = vsup * 2
let t_lo[0] = vsup * 2
let t_lo[1] = vsup * 2
let t_lo[2] = vsup * 2
let t_lo[3] = vsup * 2
let x_lo[0] = vsup * 2
let x_lo[1] = vsup * 2
let x_lo[2] = vsup * 2
let x_lo[3] = vsup * 2
let j = 1
while j < 8
* Q sampled at the edge that ends read j's cycle, (j+4)*per; W = 1010 in reads j even
  let t = (j + 4) * per
  meas tran qs0 find v(q0) at=$&t
  meas tran qs1 find v(q1) at=$&t
  meas tran qs2 find v(q2) at=$&t
  meas tran qs3 find v(q3) at=$&t
  let w1 = 1
  if j - 2 * floor(j / 2) = 1
    let w1 = 0
  end
  let w0 = 1 - w1
  let hit = ((qs0 gt half) eq w0) + ((qs1 gt half) eq w1) + ((qs2 gt half) eq w0) + ((qs3 gt half) eq w1)
  if hit < 4
    echo "miss: read $&j, $&hit bits of 4 right"
  end
  let ok = ok + hit
* each amplifier's ON and OP, and its data lines' split, at SAE's rise (10 %) in read j
  let te = (j + 3) * per
  meas tran ts when v(xdut.sae)=$&lo rise=1 td=$&te
  meas tran on0 find v(xdut.xb0.xsa.on) at=$&ts
  meas tran op0 find v(xdut.xb0.xsa.op) at=$&ts
  meas tran on1 find v(xdut.xb1.xsa.on) at=$&ts
  meas tran op1 find v(xdut.xb1.xsa.op) at=$&ts
  meas tran on2 find v(xdut.xb2.xsa.on) at=$&ts
  meas tran op2 find v(xdut.xb2.xsa.op) at=$&ts
  meas tran on3 find v(xdut.xcol.xsa_on) at=$&ts
  meas tran op3 find v(xdut.xcol.xsa_op) at=$&ts
  meas tran xa0 find v(xdut.xb0.xsa.x1) at=$&ts
  meas tran xb0 find v(xdut.xb0.xsa.x2) at=$&ts
  meas tran xa1 find v(xdut.xb1.xsa.x1) at=$&ts
  meas tran xb1 find v(xdut.xb1.xsa.x2) at=$&ts
  meas tran xa2 find v(xdut.xb2.xsa.x1) at=$&ts
  meas tran xb2 find v(xdut.xb2.xsa.x2) at=$&ts
  meas tran xa3 find v(xdut.xcol.xsa_x1) at=$&ts
  meas tran xb3 find v(xdut.xcol.xsa_x2) at=$&ts
  meas tran tt0 find v(xdut.xb0.xsa.t) at=$&ts
  meas tran tt1 find v(xdut.xb1.xsa.t) at=$&ts
  meas tran tt2 find v(xdut.xb2.xsa.t) at=$&ts
  meas tran tt3 find v(xdut.xcol.xsa_t) at=$&ts
  meas tran dl0 find v(xdut.xb0.dl) at=$&ts
  meas tran db0 find v(xdut.xb0.dlb) at=$&ts
  meas tran dl1 find v(xdut.xb1.dl) at=$&ts
  meas tran db1 find v(xdut.xb1.dlb) at=$&ts
  meas tran dl2 find v(xdut.xb2.dl) at=$&ts
  meas tran db2 find v(xdut.xb2.dlb) at=$&ts
  meas tran dl3 find v(xdut.xcol.dl) at=$&ts
  meas tran db3 find v(xdut.xcol.dlb) at=$&ts
  let son = vector(4)
  let sop = vector(4)
  let sdl = vector(4)
  let sxa = vector(4)
  let sxb = vector(4)
  let stt = vector(4)
  let son[0] = on0
  let sop[0] = op0
  let sdl[0] = (dl0 - db0) * 1000
  let sxa[0] = xa0
  let sxb[0] = xb0
  let stt[0] = tt0
  let son[1] = on1
  let sop[1] = op1
  let sdl[1] = (dl1 - db1) * 1000
  let sxa[1] = xa1
  let sxb[1] = xb1
  let stt[1] = tt1
  let son[2] = on2
  let sop[2] = op2
  let sdl[2] = (dl2 - db2) * 1000
  let sxa[2] = xa2
  let sxb[2] = xb2
  let stt[2] = tt2
  let son[3] = on3
  let sop[3] = op3
  let sdl[3] = (dl3 - db3) * 1000
  let sxa[3] = xa3
  let sxb[3] = xb3
  let stt[3] = tt3
  let b = 0
  while b < 4
    let a = son[b]
    let c = sop[b]
    let s = sdl[b]
    let xa = sxa[b]
    let xb = sxb[b]
    let tv = stt[b]
    echo "read $&j bit $&b at SAE's rise: ON $&a V, OP $&c V, X1 $&xa V, X2 $&xb V, T $&tv V, DL - DLB $&s mV"
    if son[b] lt onop_lo[b]
      let onop_lo[b] = son[b]
    end
    if sop[b] lt onop_lo[b]
      let onop_lo[b] = sop[b]
    end
    if abs(son[b] - sop[b]) gt onop_d[b]
      let onop_d[b] = abs(son[b] - sop[b])
    end
    if abs(sxa[b] - sxb[b]) gt x12_d[b]
      let x12_d[b] = abs(sxa[b] - sxb[b])
    end
    if stt[b] lt t_lo[b]
      let t_lo[b] = stt[b]
    end
    if sxa[b] lt x_lo[b]
      let x_lo[b] = sxa[b]
    end
    if sxb[b] lt x_lo[b]
      let x_lo[b] = sxb[b]
    end
    let b = b + 1
  end
* read j's reset (j < 7): SAE's fall to ON and OP back within 20 mV of VDD, and the window
  if j lt 7
    meas tran tf when v(xdut.sae)=$&half fall=1 td=$&ts
    let tn = (j + 4) * per
    meas tran tnx when v(xdut.sae)=$&lo rise=1 td=$&tn
    meas tran r0 when m0=$&vrs rise=1 td=$&tf
    meas tran r1 when m1=$&vrs rise=1 td=$&tf
    meas tran r2 when m2=$&vrs rise=1 td=$&tf
    meas tran r3 when m3=$&vrs rise=1 td=$&tf
    let rs = max(max(r0, r1), max(r2, r3)) - tf
    if rs gt rs_max
      let rs_max = rs
    end
    if tnx - tf lt win_min
      let win_min = tnx - tf
    end
  end
  let j = j + 1
end
if init_ok lt 8
  echo "altread: a word's cells did not start as set: no figure"
else
  let bits_ok = ok
  print bits_ok
  let onop_min_v = vecmin(onop_lo)
  let onop_mv = vecmax(onop_d) * 1000
  let x12_mv = vecmax(x12_d) * 1000
  let t_min_v = vecmin(t_lo)
  let x_min_v = vecmin(x_lo)
  let reset_ns = rs_max * 1e9
  let window_ns = win_min * 1e9
  print onop_min_v onop_mv x12_mv x_min_v t_min_v reset_ns window_ns
end
.endc
.end

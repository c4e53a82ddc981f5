* col: the read column rt_col alone with ideal drivers: the terms of the replica equation
* (architecture, replica timing; DR3, DR16) and the split at the replica's trip for every code.
* 1. Capacitances, charge over swing: with every wordline and RWL low and the precharge off, a
*    constant current draws charge from one line at a time; C = I * dt / dV between two levels
*    that the line crosses after the source has turned on, never from VDD: once PREB rises the
*    floating lines sit above VDD by its kick (BL15 64-100 mV on the extraction, 77-158 mV on
*    the schematic, five corners; a swing counted from VDD made C_DL negative on the extraction).
*    C_RBL(code) between VDD - 50 mV and the detector's trip, for codes 0..7 (c_rbl0_ff =
*    C_RBL(0), dc_ff = (C_RBL(7) - C_RBL(0)) / 7); Cbit on BL15 with column 15 not selected,
*    C_col = Cbit + C_DL with it selected, both between VDD - 20 mV and VDD - 120 mV. The slow
*    ramp of RBL (10 uA a code step, about 0.1 mV/ps) crosses the detector almost statically: its
*    RBL level when RDONE crosses VDD/2 is the trip, and vsw_v = VDD - trip.
* 2. Split at the replica's trip: from precharge, WL15 and RWL rise together (ideal 50 ps edges,
*    so t_res = 0 here); the cell in row 15 holds 0 (BL15 falls). The split BLB15 - BL15 (and
*    DLB - DL) when RBL falls through the trip, for each code; min_step_mv the least increase
*    between adjacent codes; window0_ps, window7_ps RWL (50 %) to the trip. The detector's own
*    delay, trip to RDONE, is printed beside: in the macro the matched wordline path cancels it.
* 3. Cword (DR3): WL14 ramped from 0 V to VDD by its own source with the lines precharged and
*    floating; the charge the source gives over VDD is one cell's share of a wordline (its two
*    access gates, their overlap and the wire across the cell's pitch, extracted). A row of the
*    macro crosses sixteen cells: cword_ff = 16 x cword_cell_ff, printed beside the
*    architecture's estimate, 64 fF (about 2 fF a gate).
* Every line starts from .ic (cells, the SA's latch) and the operating point with the
* precharge on; no latch is left to the operating-point search (DR20).
.param vdd=1.8 code=0 mode=0 tw=1n tr=50p
VDD vdd 0 {vdd}
* code as three static levels
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
* mode 0: capacitances (precharge released at 0.2 ns, no wordline); mode 1: a read of row 15;
* mode 2: WL14 alone rises (Cword)
VPREB preb 0 PWL(0 0 0.2n 0 {0.2n+tr} {vdd})
VWL wl15 0 PWL(0 0 {tw} 0 {tw+tr} {mode==1 ? vdd : 0})
VRWL rwl 0 PWL(0 0 {tw} 0 {tw+tr} {mode==1 ? vdd : 0})
* column 15 selected (A[1:0] = 3) in mode 1 and in the C_col run of mode 0 (sel = 1)
.param sel=1
VSEL3 sel3 0 {vdd*sel}
VSELB3 selb3 0 {vdd*(1-sel)}
VSEL0 sel0 0 0
VSELB0 selb0 0 {vdd}
VWE we 0 0
VSAE sae 0 0
VD d 0 0
* the other three columns of the mux slice, precharged lines
VB12 bl12 0 {vdd}
VB13 bl13 0 {vdd}
VB14 bl14 0 {vdd}
* WL14 rises in mode 2 only (Cword)
VWL14 wl14 0 PWL(0 0 {tw} 0 {tw+tr} {mode==2 ? vdd : 0})
XDUT bl12 bl12 bl13 bl13 bl14 bl14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 preb sel3 sel0 sel0
+ sel0 selb3 selb0 selb0 selb0 we sae d q rwl t2 t1 t0 rdone vdd 0 rt_col
CQ q 0 20f
* charge-over-swing sources (mode 0 only): on RBL, and on BL15
.param irbl=0 ibl=0
IRBL xdut.xrep.rbl 0 DC 0 PWL(0 0 0.3n 0 0.31n {irbl})
IBL xdut.bl15 0 DC 0 PWL(0 0 0.3n 0 0.31n {ibl})
* row 15 holds 0 on BL15; the other rows hold 1
.ic v(xdut.xc15.q)=0 v(xdut.xc15.qb)={vdd}
.ic v(xdut.xc0.q)={vdd} v(xdut.xc0.qb)=0 v(xdut.xc1.q)={vdd} v(xdut.xc1.qb)=0
.ic v(xdut.xc2.q)={vdd} v(xdut.xc2.qb)=0 v(xdut.xc3.q)={vdd} v(xdut.xc3.qb)=0
.ic v(xdut.xc4.q)={vdd} v(xdut.xc4.qb)=0 v(xdut.xc5.q)={vdd} v(xdut.xc5.qb)=0
.ic v(xdut.xc6.q)={vdd} v(xdut.xc6.qb)=0 v(xdut.xc7.q)={vdd} v(xdut.xc7.qb)=0
.ic v(xdut.xc8.q)={vdd} v(xdut.xc8.qb)=0 v(xdut.xc9.q)={vdd} v(xdut.xc9.qb)=0
.ic v(xdut.xc10.q)={vdd} v(xdut.xc10.qb)=0 v(xdut.xc11.q)={vdd} v(xdut.xc11.qb)=0
.ic v(xdut.xc12.q)={vdd} v(xdut.xc12.qb)=0 v(xdut.xc13.q)={vdd} v(xdut.xc13.qb)=0
.ic v(xdut.xc14.q)={vdd} v(xdut.xc14.qb)=0
.ic v(xdut.xsa.ql)=0 v(xdut.xsa.qlb)={vdd}
.control
set num_threads=1
save i(vwl14) v(vdd) v(rwl) v(rdone) v(xdut.xrep.rbl) v(xdut.bl15) v(xdut.blb15) v(xdut.dl) v(xdut.dlb)
* each transient makes a new plot: numbers that outlive one are kept as variables (set)
tran 5p 0.25n
let v0 = v(vdd)[0]
let half = v0 / 2
set v0 = "$&v0"
set half = "$&half"
* 1. C_RBL(code): 10 uA a code step from RBL, RBL from VDD - 50 mV to the trip
let vst = $v0 - 0.05
set vst = "$&vst"
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  alterparam irbl = {10u*(1+$c)}
  alterparam ibl = 0
  reset
  tran 5p 16n
  meas tran tst when v(xdut.xrep.rbl)=$vst fall=1
  meas tran td when v(rdone)=$half rise=1
  meas tran vtrip find v(xdut.xrep.rbl) at=$&td
  let cr = 10e-6 * (1 + $c) * (td - tst) / ($vst - vtrip) * 1e15
  set crbl$c = "$&cr"
  if $c = 0
    let vs = $v0 - vtrip
    set vsw = "$&vs"
    set vtrip = "$&vtrip"
  end
end
let vsw_v = $vsw
let c_rbl0_ff = $crbl0
let dc_ff = ($crbl7 - $crbl0) / 7
print vsw_v c_rbl0_ff dc_ff
echo "C_RBL(code) fF: $crbl0 $crbl1 $crbl2 $crbl3 $crbl4 $crbl5 $crbl6 $crbl7"
* Cbit (sel = 0: column 15 not selected) and C_col (sel = 1): 10 uA from BL15, between
* VDD - 20 mV and VDD - 120 mV
let vb1 = $v0 - 0.02
let vb2 = $v0 - 0.12
set vb1 = "$&vb1"
set vb2 = "$&vb2"
alterparam code = 0
alterparam irbl = 0
alterparam ibl = 10u
foreach sv 0 1
  alterparam sel = $sv
  reset
  tran 5p 3n
  meas tran vbst find v(xdut.bl15) at=0.3n
  meas tran tb1 when v(xdut.bl15)=$vb1 fall=1
  meas tran tb2 when v(xdut.bl15)=$vb2 fall=1
  let kick = (vbst - $v0) * 1000
  let cb = 10e-6 * (tb2 - tb1) / ($vb1 - $vb2) * 1e15
  set cb$sv = "$&cb"
  echo "sel $sv: BL15 $&kick mV above VDD when the source turns on, $&cb fF"
end
let cbit_ff = $cb0
let ccol_ff = $cb1
let cdl_ff = ccol_ff - cbit_ff
print cbit_ff cdl_ff ccol_ff
* 2. a read of row 15 at every code; the split when RDONE crosses VDD/2
alterparam ibl = 0
alterparam mode = 1
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 2p 2.5n
  meas tran tdn when v(xdut.xrep.rbl)=$vtrip fall=1
  meas tran trw when v(rwl)=$half rise=1
  meas tran tdone when v(rdone)=$half rise=1
  let det = (tdone - tdn) * 1e12
  meas tran bl find v(xdut.bl15) at=$&tdn
  meas tran blb find v(xdut.blb15) at=$&tdn
  meas tran dl find v(xdut.dl) at=$&tdn
  meas tran dlb find v(xdut.dlb) at=$&tdn
  let sp = (blb - bl) * 1000
  let dsp = (dlb - dl) * 1000
  let win = (tdn - trw) * 1e12
  set split$c = "$&sp"
  set win$c = "$&win"
  echo "code $c: split $&sp mV on BL15, $&dsp mV on DL, window $&win ps, trip to RDONE $&det ps"
end
let split0_mv = $split0
let split7_mv = $split7
let window0_ps = $win0
let window7_ps = $win7
let steps = vector(7)
let steps[0] = $split1 - $split0
let steps[1] = $split2 - $split1
let steps[2] = $split3 - $split2
let steps[3] = $split4 - $split3
let steps[4] = $split5 - $split4
let steps[5] = $split6 - $split5
let steps[6] = $split7 - $split6
let min_step_mv = vecmin(steps)
print split0_mv split7_mv window0_ps window7_ps min_step_mv
* 3. Cword: the charge VWL14 gives from before its rise until 1 ns after it, over VDD
alterparam mode = 2
alterparam code = 0
reset
tran 2p 2.2n
let ta = 0.5e-9
let tb = 2.2e-9
meas tran qwl integ i(vwl14) from=$&ta to=$&tb
let cword_cell_ff = -qwl / $v0 * 1e15
let cword_ff = 16 * cword_cell_ff
let cword_arch_ff = 64
print cword_cell_ff cword_ff cword_arch_ff
.endc
.end

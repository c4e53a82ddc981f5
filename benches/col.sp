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
*    ramp of RBL (10 uA a code step, 0.25 mV/ps at code 0 on the extracted column) crosses the
*    detector nearly statically: its RBL level when RDONE crosses VDD/2 is the trip, and vsw_v =
*    VDD - trip (the detector's delay on that ramp is counted in it). At fs (105 C) the off trim
*    switches leak a few uA from the held loads into RBL against the 10 uA, so c_rbl0_ff there
*    reads high (118 fF against 40 fF at the other corners, the extracted column).
* 2. Split at the replica's trip: from precharge, WL15 and RWL rise together, each through a copy
*    of the wordline driver (cells/rt_wldrv.spice) started by one ideal edge (ACTN), WL15 loaded
*    with the other 15 cells of its row (CW15, 15 x 6.4 fF: cword_ff of the extracted column,
*    run of the supply split) and RWL with a row's wire (CWRWL, as levels/rt_macro.spice); the
*    cell in row 15 holds 0 (BL15 falls). The split BLB15 - BL15 (and DLB - DL) when RBL falls
*    through the trip, for each code; min_step_mv the least increase between adjacent codes;
*    window0_ps, window7_ps RWL (50 %) to the trip; rwl_rise_ps and wl15_rise_ps the two lines'
*    10-90 % rise times (code 3) and wl15_lag_ps WL15's 50 % after RWL's. The detector's own
*    delay, trip to RDONE, is printed beside: in the macro the matched wordline path cancels it.
*    Both drivers are ended by RDONE on their NOR (as the replica wordline's in
*    levels/rt_rowdec.spice), so RBL's stop (rbl_min_v, rbl_drop_mv below the trip) is the
*    replica's own bound with RWL's end behind it. ACTN rises at 3.4 ns, PREB falls at 3.6 ns,
*    and at 5.0 ns (the next edge of a 5 ns cycle whose RWL rises near 1.1 ns) the largest
*    shortfall below VDD of RBL, BL15, BLB15, DL, DLB over the codes is restore_mv.
*    rep_pj: the charge drawn through the replica's supply VDDR over the read and restore (0.5 to
*    5.0 ns) at code 3, times VDD.
* 3. Cword (DR3): WL14 ramped from 0 V to VDD by its own source with the lines precharged and
*    floating; the charge the source gives over VDD is one cell's share of a wordline (its two
*    access gates, their overlap and the wire across the cell's pitch, extracted). A row of the
*    macro crosses sixteen cells: cword_ff = 16 x cword_cell_ff, printed beside the
*    architecture's estimate, 64 fF (about 2 fF a gate).
* Every line starts from .ic (cells, the SA's latch) and the operating point with the
* precharge on; no latch is left to the operating-point search (DR20).
.include ../cells/rt_wldrv.spice
.param vdd=1.8 code=0 mode=0 tw=1n tr=50p
VDD vdd 0 {vdd}
* the replica's supply through its own ammeter
VAMR vdd vddr 0
* code as three static levels
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
* mode 0: capacitances (precharge released at 0.2 ns, no wordline); mode 1: a read of row 15;
* mode 2: WL14 alone rises (Cword)
VPREB preb 0 PWL(0 0 0.2n 0 {0.2n+tr} {vdd} 3.6n {vdd} {3.6n+tr} {mode==1 ? 0 : vdd})
* WL15 and RWL: wordline drivers, NOR(RDONE, ACTN); ACTN low from tw to 3.4 ns in mode 1
VACTN actn 0 PWL(0 {vdd} {tw} {vdd} {tw+tr} {mode==1 ? 0 : vdd} 3.4n {mode==1 ? 0 : vdd}
+ {3.4n+tr} {vdd})
XW15 rdone actn wl15 vdd 0 rt_wldrv
XWRWL rdone actn rwl vdd 0 rt_wldrv
CW15 wl15 0 96f
CWRWL rwl 0 27f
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
+ sel0 selb3 selb0 selb0 selb0 we sae d q rwl t2 t1 t0 rdone vdd vdd vddr 0 rt_col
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
save i(vwl14) i(vamr) v(vdd) v(rwl) v(wl15) v(rdone) v(xdut.xrep.rbl) v(xdut.bl15) v(xdut.blb15)
+ v(xdut.dl) v(xdut.dlb)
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
let v10 = 0.1 * $v0
let v90 = 0.9 * $v0
set v10 = "$&v10"
set v90 = "$&v90"
set restore = 0
set rdrop = 0
set rmin = $v0
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 2p 5.0n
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
  * RBL's stop and the restore at the next edge
  meas tran rbmin min v(xdut.xrep.rbl) from=1n to=3.6n
  let drop = ($vtrip - rbmin) * 1000
  meas tran e1 find v(xdut.xrep.rbl) at=5.0n
  meas tran e2 find v(xdut.bl15) at=5.0n
  meas tran e3 find v(xdut.blb15) at=5.0n
  meas tran e4 find v(xdut.dl) at=5.0n
  meas tran e5 find v(xdut.dlb) at=5.0n
  let s1 = ($v0 - e1) * 1000
  let s2 = ($v0 - e2) * 1000
  let s3 = ($v0 - e3) * 1000
  let s4 = ($v0 - e4) * 1000
  let s5 = ($v0 - e5) * 1000
  let shv = vector(5)
  let shv[0] = s1
  let shv[1] = s2
  let shv[2] = s3
  let shv[3] = s4
  let shv[4] = s5
  let shmax = vecmax(shv)
  echo "code $c: RBL least $&rbmin V, $&drop mV below the trip;"
  echo "code $c: shortfall at 5 ns RBL $&s1 BL15 $&s2 BLB15 $&s3 DL $&s4 DLB $&s5 mV"
  if shmax > $restore
    set restore = "$&shmax"
  end
  if drop > $rdrop
    set rdrop = "$&drop"
  end
  if rbmin < $rmin
    set rmin = "$&rbmin"
  end
  if $c = 3
    * rise times of RWL and WL15 (10-90 %) and WL15's 50 % after RWL's
    meas tran ra when v(rwl)=$v10 rise=1
    meas tran rb when v(rwl)=$v90 rise=1
    meas tran wa when v(wl15)=$v10 rise=1
    meas tran wb when v(wl15)=$v90 rise=1
    meas tran w50 when v(wl15)=$half rise=1
    let rr = (rb - ra) * 1e12
    let wr = (wb - wa) * 1e12
    let lag = (w50 - trw) * 1e12
    set rwlrise = "$&rr"
    set wlrise = "$&wr"
    set wllag = "$&lag"
    meas tran qrep integ i(vamr) from=0.5n to=5.0n
    let ep = abs(qrep) * $v0 * 1e12
    set reppj = "$&ep"
  end
end
let rwl_rise_ps = $rwlrise
let wl15_rise_ps = $wlrise
let wl15_lag_ps = $wllag
let rbl_min_v = $rmin
let rbl_drop_mv = $rdrop
let restore_mv = $restore
let rep_pj = $reppj
print rwl_rise_ps wl15_rise_ps wl15_lag_ps rbl_min_v rbl_drop_mv restore_mv rep_pj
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

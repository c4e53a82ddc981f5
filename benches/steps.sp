* steps: bitline split at sense enable for every trim code (row trim_step; DR3, DR4, DR14, DR16,
* DR17, DR18, DR22). Two words of column group 3, so bit 3 sits in column 15 inside rt_col:
* A in row 15 (the row farthest from the sense amplifier) and B in row 14. X = 1010 (D3 = 1:
* BLB15 falls in its read), Y = 0101 (BL15 falls). Access j starts at CLK edge j+3:
*   0 A <- Y, 1 B <- X (the start), 2 A <- X, 3 B <- Y (each flips its word),
*   4..19 read A, B, A, B, ...: A at code k in access 4+2k, B at the same code in 5+2k, so each
*   read's Q is the inverse of the one before, and every code's split is taken on A alone, with
*   the same cell and the same bitline falling (a first version alternated A and B between
*   codes, and the two words' difference, 70-80 mV on the drawn column, came out as a step);
*   20 A <- Y, 21 A <- X (each flips A), 22 read A at code 3 (after a write).
* TRIM changes only between accesses: 0.9 of a period after the edge of the access before,
* when that access has ended and precharge is on.
* The macro starts from the supply ramp (benches/ramp.inc, uic; DR20).
* RBL is probed as the drawn column labels it (xrep_rbl in the extraction of rt_col).
* Prints, for every code: the split |V(BL15) - V(BLB15)| when SAE first crosses VDD/2 rising
* after the read's own CLK edge (split0_mv .. split7_mv, min_step_mv) and t_res = (far WL to
* SAE) - (RWL to RBL's trip), all at 50 % but RBL's trip, which is RBL crossing the detector's
* trip (a copy of rt_replica on its own supply, its RBL swept slowly: vsw_v = VDD - trip);
* tres_max_ps is the largest |t_res|.
* The timing of every code (CLK to RWL, far WL, trip, SAE) is echoed.
* DR17: shortfall_mv, the largest shortfall below VDD of BL15, BLB15, DL, DLB and RBL at the
* CLK edge of each read; rbl_min_v, RBL's least level through the run.
* DR18: dr18_mv = |split of read 10 (A at code 3, after a read) - split of read 22 (A at code 3,
* after a write)|. ab_mv: the largest |split of A - split of B| at one code (BLB15 against BL15
* falling), printed for the column's symmetry.
* DR6: sae_high_ns, the least time SAE stays high in a read.
* DR28, the access steps at 50 % (architecture, access sequence and budgets): clk_rwl_ns and
* clk_wl_ns (CLK to RWL and to the far wordline, the largest over the codes), rwl_trip3_ns (RWL to
* RBL's trip at code 3), trip_sae_ns and sae_q_ns (the trip to SAE, the largest over the codes,
* and SAE to Q3, the largest over codes 3..7), access3_ns (CLK to Q3 at code 3: the row
* access_budget).
* DR27: blb15_min3_v and blb15_min_v, BLB15's least level in a read of A at code 3 and at any
* code (its swing). DR8: pre_after_wl_ns, the least time from WL15's fall to PREB's in those reads.
* DR22: wl_write_ns, how long WL15 stays high (50 %) in write 20; flip_ps, the flip time of a
* lone rt_cell written by ideal lines on its own supply (WL 50 % to Q = QB), and write_ratio.
.param per=5n tr=50p
.param vdd=1.8
.csparam per={per}
.csparam vsup={vdd}
.include ramp.inc
.include macro.inc
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* both words in rows 14/15 (A5..A3 = 111), column group 3 (A1 A0 = 11); A2 = 1 for A, 0 for B
VA5 a5 0 PWL(0 0 {tramp} {vdd})
VA4 a4 0 PWL(0 0 {tramp} {vdd})
VA3 a3 0 PWL(0 0 {tramp} {vdd})
VA1 a1 0 PWL(0 0 {tramp} {vdd})
VA0 a0 0 PWL(0 0 {tramp} {vdd})
VA2 a2 0 PWL(0 0 {tramp} {vdd*1} {3.5*per} {vdd*1} {3.5*per+tr} {vdd*0} {4.5*per} {vdd*0} {4.5*per+tr}
+ {vdd*1} {5.5*per} {vdd*1} {5.5*per+tr} {vdd*0} {6.5*per} {vdd*0} {6.5*per+tr} {vdd*1}
+ {7.5*per} {vdd*1} {7.5*per+tr} {vdd*0} {8.5*per} {vdd*0} {8.5*per+tr} {vdd*1} {9.5*per}
+ {vdd*1} {9.5*per+tr} {vdd*0} {10.5*per} {vdd*0} {10.5*per+tr} {vdd*1} {11.5*per} {vdd*1}
+ {11.5*per+tr} {vdd*0} {12.5*per} {vdd*0} {12.5*per+tr} {vdd*1} {13.5*per} {vdd*1}
+ {13.5*per+tr} {vdd*0} {14.5*per} {vdd*0} {14.5*per+tr} {vdd*1} {15.5*per} {vdd*1}
+ {15.5*per+tr} {vdd*0} {16.5*per} {vdd*0} {16.5*per+tr} {vdd*1} {17.5*per} {vdd*1}
+ {17.5*per+tr} {vdd*0} {18.5*per} {vdd*0} {18.5*per+tr} {vdd*1} {19.5*per} {vdd*1}
+ {19.5*per+tr} {vdd*0} {20.5*per} {vdd*0} {20.5*per+tr} {vdd*1} {21.5*per} {vdd*1}
+ {21.5*per+tr} {vdd*0} {22.5*per} {vdd*0} {22.5*per+tr} {vdd*1})
VWEN wen 0 PWL(0 0 {tramp} {vdd*1} {2.5*per} {vdd*1} {2.5*per+tr} {vdd*0} {6.5*per} {vdd*0} {6.5*per+tr}
+ {vdd*1} {22.5*per} {vdd*1} {22.5*per+tr} {vdd*0} {24.5*per} {vdd*0} {24.5*per+tr} {vdd*1})
VCEN cen 0 PWL(0 0 {tramp} {vdd*1} {2.5*per} {vdd*1} {2.5*per+tr} {vdd*0} {25.5*per} {vdd*0} {25.5*per+tr}
+ {vdd*1})
VD3 d3 0 PWL(0 0 {tramp} {vdd*0} {3.5*per} {vdd*0} {3.5*per+tr} {vdd*1} {5.5*per} {vdd*1} {5.5*per+tr}
+ {vdd*0} {23.5*per} {vdd*0} {23.5*per+tr} {vdd*1})
VD1 d1 0 PWL(0 0 {tramp} {vdd*0} {3.5*per} {vdd*0} {3.5*per+tr} {vdd*1} {5.5*per} {vdd*1} {5.5*per+tr}
+ {vdd*0} {23.5*per} {vdd*0} {23.5*per+tr} {vdd*1})
VD2 d2 0 PWL(0 0 {tramp} {vdd*1} {3.5*per} {vdd*1} {3.5*per+tr} {vdd*0} {5.5*per} {vdd*0} {5.5*per+tr}
+ {vdd*1} {23.5*per} {vdd*1} {23.5*per+tr} {vdd*0})
VD0 d0 0 PWL(0 0 {tramp} {vdd*1} {3.5*per} {vdd*1} {3.5*per+tr} {vdd*0} {5.5*per} {vdd*0} {5.5*per+tr}
+ {vdd*1} {23.5*per} {vdd*1} {23.5*per+tr} {vdd*0})
VT0 t0 0 PWL(0 0 {8.9*per} {vdd*0} {8.91*per} {vdd*1} {10.9*per} {vdd*1} {10.91*per} {vdd*0} {12.9*per}
+ {vdd*0} {12.91*per} {vdd*1} {14.9*per} {vdd*1} {14.91*per} {vdd*0} {16.9*per} {vdd*0}
+ {16.91*per} {vdd*1} {18.9*per} {vdd*1} {18.91*per} {vdd*0} {20.9*per} {vdd*0} {20.91*per}
+ {vdd*1})
VT1 t1 0 PWL(0 0 {10.9*per} {vdd*0} {10.91*per} {vdd*1} {14.9*per} {vdd*1} {14.91*per} {vdd*0}
+ {18.9*per} {vdd*0} {18.91*per} {vdd*1})
VT2 t2 0 PWL(0 0 {14.9*per} {vdd*0} {14.91*per} {vdd*1} {24.9*per} {vdd*1} {24.91*per} {vdd*0})
* the detector's trip: a copy of rt_replica on its own supply, its RBL forced from VDD to 0 V
* over the first 10 ns (0.18 mV/ps: slow against its first stage, about 10 ps into its load)
VDDD vddd 0 {vdd}
XDET 0 0 0 0 vddd rdd vddd 0 rt_replica
VRB xdet.rbl 0 PWL(0 {vdd} 10n 0)
* the cell's flip time: a lone rt_cell holding Q = 1, written to 0 by ideal lines
VDDF vddf 0 {vdd}
VFBL fbl 0 0
VFWL fwl 0 PWL(0 0 1n 0 1.05n {vdd})
XFL fbl vddf fwl vddf 0 rt_cell
.ic v(xfl.q)={vdd} v(xfl.qb)=0
.control
set num_threads=1
let half = vsup / 2
save v(xdet.rbl) v(xdet.rd1) v(clk) v(xdut.sae) v(xdut.rwl) v(xdut.wl15) v(xdut.xcol.xrep_rbl)
+ v(xdut.xcol.bl15) v(xdut.xcol.blb15) v(xdut.xcol.dl) v(xdut.xcol.dlb) v(xfl.q) v(xfl.qb) v(fwl)
+ v(q3) v(xdut.preb)
let tstop = 26.5 * per
tran 20p $&tstop uic
let half = vsup / 2
meas tran ttrip when v(xdet.rd1)=$&half rise=1
meas tran vtrip find v(xdet.rbl) at=$&ttrip
let vsw_v = vsup - vtrip
print vsw_v
* reads: j = 4..19 and 22 are the SAE rises 1..17
let jr = vector(17)
let i = 0
while i < 16
  let jr[i] = i + 4
  let i = i + 1
end
let jr[16] = 22
let sp = vector(17)
let tres = vector(8)
let saeh = vector(17)
let short = vector(85)
let t_rwl = vector(8)
let t_wl = vector(8)
let t_trip = vector(8)
let t_sae = vector(8)
let t_q = vector(8)
let swing = vector(8)
let prewl = vector(8)
let n = 0
while n < 17
  let j = jr[n]
  let nn = n + 1
  let te = (j + 3) * per
  meas tran ts when v(xdut.sae)=$&half rise=1 td=$&te
  meas tran tsf when v(xdut.sae)=$&half fall=1 td=$&ts
  meas tran b find v(xdut.xcol.bl15) at=$&ts
  meas tran bb find v(xdut.xcol.blb15) at=$&ts
  let sp[n] = abs(b - bb) * 1000
  let saeh[n] = (tsf - ts) * 1e9
  meas tran e1 find v(xdut.xcol.bl15) at=$&te
  meas tran e2 find v(xdut.xcol.blb15) at=$&te
  meas tran e3 find v(xdut.xcol.dl) at=$&te
  meas tran e4 find v(xdut.xcol.dlb) at=$&te
  meas tran e5 find v(xdut.xcol.xrep_rbl) at=$&te
  let short[5*n] = (vsup - e1) * 1000
  let short[5*n+1] = (vsup - e2) * 1000
  let short[5*n+2] = (vsup - e3) * 1000
  let short[5*n+3] = (vsup - e4) * 1000
  let short[5*n+4] = (vsup - e5) * 1000
  let s1 = short[5*n]
  let s2 = short[5*n+1]
  let s3 = short[5*n+2]
  let s4 = short[5*n+3]
  let s5 = short[5*n+4]
  echo "read $&j at its edge, mV below VDD: BL15 $&s1, BLB15 $&s2, DL $&s3, DLB $&s4, RBL $&s5"
  let even = 0
  if n < 16
    let even = 1 - (j - 2 * floor(j / 2))
  end
  if even = 1
    let k = (j - 4) / 2
    meas tran trw when v(xdut.rwl)=$&half rise=1 td=$&te
    meas tran ttr when v(xdut.xcol.xrep_rbl)=$&vtrip fall=1 td=$&te
    meas tran twl when v(xdut.wl15)=$&half rise=1 td=$&te
    let tres[k] = ((ts - twl) - (ttr - trw)) * 1e12
    let tn = te + per
    meas tran tq when v(q3)=$&half cross=1 td=$&ts
    meas tran bmin min v(xdut.xcol.blb15) from=$&te to=$&tn
    let t_rwl[k] = (trw - te) * 1e9
    let t_wl[k] = (twl - te) * 1e9
    let t_trip[k] = (ttr - trw) * 1e9
    let t_sae[k] = (ts - ttr) * 1e9
    let t_q[k] = (tq - ts) * 1e9
    let swing[k] = bmin
    meas tran twf when v(xdut.wl15)=$&half fall=1 td=$&te
    meas tran tpf when v(xdut.preb)=$&half fall=1 td=$&te
    let prewl[k] = (tpf - twf) * 1e9
    let a1 = (trw - te) * 1e9
    let a2 = (twl - te) * 1e9
    let a3 = (ttr - te) * 1e9
    let a4 = (ts - te) * 1e9
    let spn = sp[n]
    let tr1 = tres[k]
    let a5 = (tq - te) * 1e9
    echo "code $&k: CLK to RWL $&a1 ns, far WL $&a2 ns, RBL trip $&a3 ns, SAE $&a4 ns, Q $&a5 ns; split $&spn mV, t_res $&tr1 ps; BLB15's least $&bmin V"
  end
  let n = n + 1
end
let split0_mv = sp[0]
let split1_mv = sp[2]
let split2_mv = sp[4]
let split3_mv = sp[6]
let split4_mv = sp[8]
let split5_mv = sp[10]
let split6_mv = sp[12]
let split7_mv = sp[14]
print split0_mv split1_mv split2_mv split3_mv split4_mv split5_mv split6_mv split7_mv
let steps = vector(7)
let ab = vector(8)
let i = 0
while i < 7
  let steps[i] = sp[2*i+2] - sp[2*i]
  let i = i + 1
end
let i = 0
while i < 8
  let ab[i] = abs(sp[2*i] - sp[2*i+1])
  let i = i + 1
end
let min_step_mv = vecmin(steps)
let tres_max_ps = vecmax(abs(tres))
let ab_mv = vecmax(ab)
print min_step_mv tres_max_ps ab_mv
let shortfall_mv = vecmax(short)
let t0 = 2.5 * per
meas tran rmin min v(xdut.xcol.xrep_rbl) from=$&t0
let rbl_min_v = rmin
let dr18_mv = abs(sp[6] - sp[16])
let sae_high_ns = vecmin(saeh)
print shortfall_mv rbl_min_v dr18_mv sae_high_ns
* the access steps (architecture, access sequence and budgets; DR28): CLK to RWL and to the far
* wordline, the largest over the codes; RWL to RBL's trip at code 3; the trip to SAE and SAE to
* Q, the largest over the codes; the access (CLK to Q) at code 3; BLB15's least level in a read
* at code 3 and over all codes (its swing, DR27); PREB's fall after WL15's in every read, the
* least (DR8)
let clk_rwl_ns = vecmax(t_rwl)
let clk_wl_ns = vecmax(t_wl)
let rwl_trip3_ns = t_trip[3]
let trip_sae_ns = vecmax(t_sae)
* SAE to Q over codes 3..7, the codes a trimmed part reads at (the search's first passing code
* plus three); below code 3 a read may fail at the slow corners, where the search starts higher
let tq5 = vector(5)
let i = 0
while i < 5
  let tq5[i] = t_q[i+3]
  let i = i + 1
end
let sae_q_ns = vecmax(tq5)
let access3_ns = t_rwl[3] + t_trip[3] + t_sae[3] + t_q[3]
let blb15_min3_v = swing[3]
let blb15_min_v = vecmin(swing)
let pre_after_wl_ns = vecmin(prewl)
print clk_rwl_ns clk_wl_ns rwl_trip3_ns trip_sae_ns sae_q_ns access3_ns
print blb15_min3_v blb15_min_v pre_after_wl_ns
* write 20 writes A (WL15) at edge 23
let tw = 23 * per
meas tran wr when v(xdut.wl15)=$&half rise=1 td=$&tw
meas tran wf when v(xdut.wl15)=$&half fall=1 td=$&tw
let wl_write_ns = (wf - wr) * 1e9
meas tran fw when v(fwl)=$&half rise=1
meas tran fx when v(xfl.q)=v(xfl.qb)
let flip_ps = (fx - fw) * 1e12
let write_ratio = wl_write_ns * 1000 / flip_ps
print wl_write_ns flip_ps write_ratio
.endc
.end

* sa_timing: rt_sa alone, driven like the reads and writes of one bit, 20 fF on Q.
* Bench parts (ideal, bench only): the selected column's bitlines BL/BLB (13 fF each, Cbit)
* joined to DL/DLB by an ideal switch of 2 kOhm standing for the mux leg while SEL is high; the
* data line's own load apart from the SA (its wire, the mux legs' junctions and the write
* driver) as 12 fF on DL and on DLB; the bitline precharge as a 1 kOhm switch to its own supply
* VDDB while PREB is low; the read cell as a 9 uA sink on BL or BLB while the wordline is up;
* the write driver as a 500 Ohm switch to ground on DL or DLB while WE is up. VDD feeds the
* amplifier alone, so its charge is the amplifier's (and its Q load's).
* Six 5 ns cycles from CLK edges at 0, 5, .. 25 ns: A read 0, B read 1, C write 0 (DL low),
* D read 0, E write 1 (DLB low), F read 1. In a cycle: PREB rises at +1.2 ns (ACT at +1.1 ns,
* step 2), the wordline and SEL at +1.7 ns (step 3).
* Read, as the control block times it: SAE rises (50 ps edge) when the split on DL/DLB reaches
* 110 mV, the delay (tsplit) taken from a first run with SAE late; at SAE's 50 % the wordline
* ends (the cell's current stops) and SEL opens (20 ps edges), so the amplifier decides on its
* held, isolated DL/DLB; PREB falls 0.4 ns after SAE (tpd) and SAE falls 0.2 ns after PREB (tsd,
* the SAE latch reset by PREB low), so the StrongARM's reset kick on DL goes into the DL
* precharge. Write: SAE stays low; SEL and the driver pull one line to 0 V from +1.7 to
* +3.2 ns; PREB falls at +3.3 ns with SEL off, so the SA's own precharge alone restores DL/DLB.
* Figures:
*  c_dl_ff     small-signal capacitance into DL of a second rt_sa (SAE low, PREB high, DL/DLB at
*              VDD) at 100 MHz: the SA's share of C_DL (input gates, precharge junctions)
*  split_mv    the smaller DL/DLB split at SAE 50 % of cycles B and D (110 mV by construction)
*  sae_q_ns    SAE 50 % to Q 50 %, the slowest of B (Q rises), D (falls), F (rises)
*  q_ok        1 when Q is right after each read and holds, within 10 %/90 % of VDD, from 1 ns
*              after each SAE rise to the next SAE rise: through the precharge and SAE's fall
*              and through both writes under SAE low (Q changes only on a SAE rise)
*  pre_ns      PREB 50 % fall to DL within 10 mV of VDD after the write of cycle C, by the SA's
*              precharge alone
*  dl_rest_mv  the farthest DL or DLB lies below VDD when PREB rises in cycles B..F (the
*              precharge's end): how well the last read or write was restored (<= 10 mV)
*  dl_over_mv  the highest DL over the run, above VDD (the SA's reset kick, during precharge)
*  dl_start_mv DL above VDD when the wordline rises in B, D, F (the PREB edge's kick on DL)
*  dd_start_mv |DL-DLB| at that time: a split error left by the SA itself (previous decision)
*  e_read_pj   energy from VDD over read cycle B (CLK edge to CLK edge: the reset of A's
*              decision, B's decision with Q rising into 20 fF, DL's restore): VDD x charge
*  e_q_pj      the Q load's share of it: VDD x the charge into the 20 fF in cycle B
*  e_core_pj   the amplifier's own energy a read: the larger of B less the Q share, and D (Q
*              falls, so the load takes nothing from VDD)
*  c_sae_ff    SAE's input capacitance, large-signal: the charge SAE's source gives from its
*              rise in B until just before its fall, over VDD (its driver's energy is c V^2)
*  c_preb_ff   PREB's the same way: the charge PREB's source takes on its fall in B, over VDD
*  i_stby_na   the amplifier's standby current at 105 C (SAE low, PREB low), the larger of the
*              two states of its output latch (Q = 1: XDUT at t = 0; Q = 0: XLK), at the run's
*              process and VDD (the stretch figure is the ff run's)
.include ../cells/rt_sa.spice
.param tsp=0.6n
.param iread=9u
.param cp=5n
* cycle starts (the CLK edges)
.param ta=0 tb={cp} tc={2*cp} td={3*cp} te={4*cp} tf={5*cp}
* in a cycle: PREB rises at +tph (ACT at +1.1 ns, step 2, +0.1 ns), the wordline and SEL at
* +twl (step 3), SAE 50 % at +twl+tsp; PREB falls tpd after SAE, SAE tsd after PREB
.param tph=1.2n twl=1.7n tpd=0.4n tsd=0.2n
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
* SAE: read cycles A, B, D, F
VSAE sae 0 PWL(0 0
+ {ta+twl+tsp-25p} 0 {ta+twl+tsp+25p} {vdd} {ta+twl+tsp+tpd+tsd-25p} {vdd} {ta+twl+tsp+tpd+tsd+25p} 0
+ {tb+twl+tsp-25p} 0 {tb+twl+tsp+25p} {vdd} {tb+twl+tsp+tpd+tsd-25p} {vdd} {tb+twl+tsp+tpd+tsd+25p} 0
+ {td+twl+tsp-25p} 0 {td+twl+tsp+25p} {vdd} {td+twl+tsp+tpd+tsd-25p} {vdd} {td+twl+tsp+tpd+tsd+25p} 0
+ {tf+twl+tsp-25p} 0 {tf+twl+tsp+25p} {vdd} {tf+twl+tsp+tpd+tsd-25p} {vdd} {tf+twl+tsp+tpd+tsd+25p} 0)
* PREB: high at +tph; low tpd after SAE in reads, at +3.3 ns in writes
VPREB preb 0 PWL(0 0
+ {ta+tph} 0 {ta+tph+50p} {vdd} {ta+twl+tsp+tpd-25p} {vdd} {ta+twl+tsp+tpd+25p} 0
+ {tb+tph} 0 {tb+tph+50p} {vdd} {tb+twl+tsp+tpd-25p} {vdd} {tb+twl+tsp+tpd+25p} 0
+ {tc+tph} 0 {tc+tph+50p} {vdd} {tc+3.3n} {vdd} {tc+3.35n} 0
+ {td+tph} 0 {td+tph+50p} {vdd} {td+twl+tsp+tpd-25p} {vdd} {td+twl+tsp+tpd+25p} 0
+ {te+tph} 0 {te+tph+50p} {vdd} {te+3.3n} {vdd} {te+3.35n} 0
+ {tf+tph} 0 {tf+tph+50p} {vdd} {tf+twl+tsp+tpd-25p} {vdd} {tf+twl+tsp+tpd+25p} 0)
* SEL (mux leg on): the wordline window of reads, ending at SAE's 50 %; the write window
VSEL sel 0 PWL(0 0
+ {ta+twl} 0 {ta+twl+20p} 1 {ta+twl+tsp-10p} 1 {ta+twl+tsp+10p} 0
+ {tb+twl} 0 {tb+twl+20p} 1 {tb+twl+tsp-10p} 1 {tb+twl+tsp+10p} 0
+ {tc+twl} 0 {tc+twl+20p} 1 {tc+3.2n} 1 {tc+3.22n} 0
+ {td+twl} 0 {td+twl+20p} 1 {td+twl+tsp-10p} 1 {td+twl+tsp+10p} 0
+ {te+twl} 0 {te+twl+20p} 1 {te+3.2n} 1 {te+3.22n} 0
+ {tf+twl} 0 {tf+twl+20p} 1 {tf+twl+tsp-10p} 1 {tf+twl+tsp+10p} 0)
* the read cell: on BL for reads of 0 (A, D), on BLB for reads of 1 (B, F), until SAE's 50 %
IBL bl 0 PWL(0 0
+ {ta+twl} 0 {ta+twl+20p} {iread} {ta+twl+tsp-10p} {iread} {ta+twl+tsp+10p} 0
+ {td+twl} 0 {td+twl+20p} {iread} {td+twl+tsp-10p} {iread} {td+twl+tsp+10p} 0)
IBLB blb 0 PWL(0 0
+ {tb+twl} 0 {tb+twl+20p} {iread} {tb+twl+tsp-10p} {iread} {tb+twl+tsp+10p} 0
+ {tf+twl} 0 {tf+twl+20p} {iread} {tf+twl+tsp-10p} {iread} {tf+twl+tsp+10p} 0)
* the write driver: DL low in C, DLB low in E
VWE0 we0 0 PWL(0 0 {tc+twl} 0 {tc+twl+20p} 1 {tc+3.2n} 1 {tc+3.22n} 0)
VWE1 we1 0 PWL(0 0 {te+twl} 0 {te+twl+20p} 1 {te+3.2n} 1 {te+3.22n} 0)
.model swsel sw vt=0.5 vh=0.1 ron=2k roff=1e12
.model swwe sw vt=0.5 vh=0.1 ron=500 roff=1e12
.model swpre sw vt=0.5 vh=0.1 ron=1k roff=1e12
SMUX bl dl sel 0 swsel
SMUXB blb dlb sel 0 swsel
SWD dl 0 we0 0 swwe
SWDB dlb 0 we1 0 swwe
* bitline precharge: on while PREB is low
EPRE pre 0 vdd preb 1
SPRE vddb bl pre 0 swpre
SPREB vddb blb pre 0 swpre
CBL bl 0 13f
CBLB blb 0 13f
CDL dl 0 12f
CDLB dlb 0 12f
XDUT dl dlb preb sae q vdd 0 rt_sa
* the output latch starts holding Q = 1 (cycle A reads 0): without it the operating points
* found the latch balanced half-way (QL = QLB = 0.8 V at ss), drawing 47 uA
.nodeset v(xdut.ql)={vdd} v(xdut.qlb)=0
* a third rt_sa for the standby current with the latch holding Q = 0 (XDUT holds Q = 1 at t = 0):
* SAE and PREB low, its DL/DLB held by its own precharge, on its own supply
VDDL vddl 0 {vdd}
XLK dlk dlbk 0 0 qk vddl 0 rt_sa
.nodeset v(xlk.ql)=0 v(xlk.qlb)={vdd}
CQK qk 0 20f
* the Q load through a 0 V ammeter (its charge is the Q share of the energy)
VQ q qc0 0
CQ qc0 0 20f
* the capacitance probe: a second rt_sa on its own supply, SAE low, PREB high, DL/DLB at VDD
VDDC vddc 0 {vdd}
VCDL dlc 0 dc {vdd} ac 1
VCDLB dlbc 0 {vdd}
XCAP dlc dlbc vddc 0 qc vddc 0 rt_sa
CQC qc 0 20f
.control
set num_threads=1
* DL capacitance seen from the SA
ac lin 1 100meg 100meg
let cdl = -imag(i(vcdl)) / (2 * pi * 100e6)
let c_dl_ff = cdl * 1e15
print c_dl_ff
destroy all
* first run: SAE late (0.6 ns after the wordline); the time from cycle B's wordline to a
* 110 mV split on DL/DLB, taken before B's SAE
save v(dl) v(dlb) v(vdd)
tran 10p 10n 0 10p
let dd = v(dl) - v(dlb)
meas tran tw110 when dd=0.11 rise=1 td=6.7e-9
let tsplit = tw110 - 6.7e-9
set tsps = "$&tsplit"
destroy all
let tsplit = $tsps
alterparam tsp = $tsps
reset
save v(dl) v(dlb) v(q) v(sae) v(preb) v(vdd) i(vdd) i(vq) i(vsae) i(vpreb)
tran 5p 30n 0 10p
let vh = 0.5 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
let vpre = v(vdd)[0] - 0.01
let tsae_b = 5e-9 + 1.7e-9 + tsplit
let tsae_d = 15e-9 + 1.7e-9 + tsplit
let tsae_f = 25e-9 + 1.7e-9 + tsplit
let dd = v(dl) - v(dlb)
meas tran split_b find dd at=$&tsae_b
meas tran split_d find dd at=$&tsae_d
let split_mv = 1000 * min(split_b, -split_d)
* SAE to Q: B rise, D fall, F rise
meas tran sae_b when v(sae)=$&vh rise=2
meas tran sae_d when v(sae)=$&vh rise=3
meas tran sae_f when v(sae)=$&vh rise=4
meas tran q_b when v(q)=$&vh rise=1 td=$&sae_b
meas tran q_d when v(q)=$&vh fall=1 td=$&sae_d
meas tran q_f when v(q)=$&vh rise=1 td=$&sae_f
let t_b = q_b - sae_b
let t_d = q_d - sae_d
let t_f = q_f - sae_f
let sae_q_ns = 1e9 * max(max(t_b, t_d), t_f)
* Q must stay put outside the 1 ns after each SAE rise: low A+1 ns .. B SAE, high B+1 ns ..
* D SAE (precharge and SAE's fall, write 0 under SAE low), low D+1 ns .. F SAE (write 1),
* high from F+1 ns to the end
let a1 = 1.7e-9 + tsplit + 1e-9
let b1 = tsae_b + 1e-9
let d1 = tsae_d + 1e-9
let f1 = tsae_f + 1e-9
meas tran qmax_a max v(q) from=$&a1 to=$&tsae_b
meas tran qmin_b min v(q) from=$&b1 to=$&tsae_d
meas tran qmax_d max v(q) from=$&d1 to=$&tsae_f
meas tran qmin_f min v(q) from=$&f1 to=30e-9
let q_ok = 0
if qmax_a < v10
  if qmin_b > v90
    if qmax_d < v10
      if qmin_f > v90
        let q_ok = 1
      end
    end
  end
end
* DL restore after the write of cycle C: PREB 50 % fall to DL within 10 mV of VDD
meas tran pre_c when v(preb)=$&vh fall=3
meas tran dl_c when v(dl)=$&vpre rise=1 td=$&pre_c
let pre_ns = 1e9 * (dl_c - pre_c)
* DL and DLB at each precharge's end (PREB's rise in B..F, 1 ps before it starts)
let tp_b = 5e-9 + 1.2e-9 - 1e-12
let tp_c = 10e-9 + 1.2e-9 - 1e-12
let tp_d = 15e-9 + 1.2e-9 - 1e-12
let tp_e = 20e-9 + 1.2e-9 - 1e-12
let tp_f = 25e-9 + 1.2e-9 - 1e-12
let lo = v(dl)
let lo = lo * (lo < v(dlb)) + v(dlb) * (lo >= v(dlb))
meas tran lo_b find lo at=$&tp_b
meas tran lo_c find lo at=$&tp_c
meas tran lo_d find lo at=$&tp_d
meas tran lo_e find lo at=$&tp_e
meas tran lo_f find lo at=$&tp_f
let lomin = min(min(min(lo_b, lo_c), min(lo_d, lo_e)), lo_f)
let dl_rest_mv = 1000 * (v(vdd)[0] - lomin)
* how far the SA's own switching lifts DL above VDD (kick of SAE and PREB edges)
meas tran dlmax max v(dl)
let dl_over_mv = 1000 * (dlmax - v(vdd)[0])
* DL and DLB at the wordline's rise in B, D, F: how far from VDD a read starts (kicks of the SA's
* reset and of PREB), and their difference (a split error that the SA itself leaves)
let t_wb = 5e-9 + 1.7e-9
let t_wd = 15e-9 + 1.7e-9
let t_wf = 25e-9 + 1.7e-9
meas tran dl_wb find v(dl) at=$&t_wb
meas tran dl_wd find v(dl) at=$&t_wd
meas tran dl_wf find v(dl) at=$&t_wf
meas tran dd_wb find dd at=$&t_wb
meas tran dd_wd find dd at=$&t_wd
meas tran dd_wf find dd at=$&t_wf
let dl_start_mv = 1000 * (max(max(dl_wb, dl_wd), dl_wf) - v(vdd)[0])
let dd_start_mv = 1000 * max(max(abs(dd_wb), abs(dd_wd)), abs(dd_wf))
* energy: cycle B (5-10 ns, Q rises) and cycle D (15-20 ns, Q falls)
let ivdd = -i(vdd)
meas tran qdd_b integ ivdd from=5e-9 to=10e-9
meas tran qdd_d integ ivdd from=15e-9 to=20e-9
meas tran qq_b integ i(vq) from=5e-9 to=10e-9
let e_read_pj = 1e12 * v(vdd)[0] * qdd_b
let e_q_pj = 1e12 * v(vdd)[0] * qq_b
let e_core_pj = max(e_read_pj - e_q_pj, 1e12 * v(vdd)[0] * qdd_d)
* SAE's and PREB's input charge in cycle B
let isae = -i(vsae)
let ipreb = i(vpreb)
let ts0 = tsae_b - 40e-12
let ts1 = tsae_b + 0.4e-9 + 0.2e-9 - 40e-12
meas tran qsae integ isae from=$&ts0 to=$&ts1
let tq0 = tsae_b + 0.4e-9 - 40e-12
let tq1 = tsae_b + 0.4e-9 + 0.15e-9
meas tran qpreb integ ipreb from=$&tq0 to=$&tq1
let c_sae_ff = 1e15 * qsae / v(vdd)[0]
let c_preb_ff = 1e15 * qpreb / v(vdd)[0]
print split_mv sae_q_ns q_ok pre_ns dl_rest_mv dl_over_mv dl_start_mv dd_start_mv
print e_read_pj e_q_pj e_core_pj c_sae_ff c_preb_ff
* standby current at 105 C, last (the temperature stays changed): the operating point with every
* source at its t = 0 value (SAE low, PREB low)
destroy all
option temp=105
save i(vdd) i(vddl)
op
let i_stby1_na = -1e9 * i(vdd)
let i_stby0_na = -1e9 * i(vddl)
let i_stby_na = max(i_stby1_na, i_stby0_na)
print i_stby1_na i_stby0_na i_stby_na
.endc
.end

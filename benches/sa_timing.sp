* sa_timing: rt_sa alone, driven like the reads and writes of one bit, 20 fF on Q.
* Bench parts (ideal, bench only): the selected column's bitlines BL/BLB (13 fF each, Cbit)
* joined to DL/DLB by an ideal switch of 2 kOhm standing for the mux leg while SEL is high; the
* rest of the data line's own load (mux leg junctions and write driver: the 12 fF budget less the
* SA's share) as 6 fF on DL and on DLB; the bitline precharge as a 1 kOhm switch to VDD while
* PREB is low; the read cell as a 9 uA sink on BL or BLB while the wordline is up; the write
* driver as a 500 Ohm switch to ground on DL or DLB while WE is up.
* Six 5 ns cycles from CLK edges at 0, 5, .. 25 ns: A read 0, B read 1, C write 0 (DL low),
* D read 0, E write 1 (DLB low), F read 1. In a cycle: SAE (high since the last read, DR6) falls
* at the CLK edge (+tsf, 0 here: rt_sa needs SAE low about 1 ns before PREB rises, see below);
* PREB rises at +1.2 ns (ACT at +1.1 ns, step 2), the wordline and SEL at +1.7 ns (step 3).
* Read: the split grows by about 110 mV in 300 ps; SAE rises (50 ps edge) when the split on
* DL/DLB reaches 110 mV, the delay (tsplit) taken from a first run with SAE late; the wordline
* and SEL fall 0.6 ns after SAE and PREB falls 0.1 ns later, so DL/DLB recharge while SAE is
* still high. Write: the driver pulls one line to 0 V from +1.7 to +3.2 ns while SAE is low;
* PREB falls at +3.3 ns with SEL off, so the SA's own precharge alone restores DL/DLB.
* Why SAE must fall early: the StrongARM's reset lifts its input gates' channel charge (about
* 13 fC a side) into DL/DLB. With SAE falling at the CLK edge the SA's precharge takes it; with
* SAE falling only 0.1 ns before PREB rises (tsf=1.1n) DL started the read at VDD+0.8 V at ss.
* Figures:
*  c_dl_ff     small-signal capacitance into DL of a second rt_sa (SAE low, PREB high, DL/DLB at
*              VDD) at 100 MHz: the SA's share of C_DL (input gates, precharge junctions)
*  split_mv    the smaller DL/DLB split at SAE 50 % of cycles B and D (110 mV by construction)
*  sae_q_ns    SAE 50 % to Q 50 %, the slowest of B (Q rises), D (falls), F (rises)
*  q_ok        1 when Q is right after each read and holds, within 10 %/90 % of VDD, from 1 ns
*              after each SAE rise to the next SAE rise: through the recharge under SAE high and
*              through both writes under SAE low (Q changes only on a SAE rise)
*  pre_ns      PREB 50 % fall to DL within 10 mV of VDD after the write of cycle C, by the SA's
*              precharge alone (budget about 1.5 ns at ss)
*  dl_over_mv  the highest DL over the run, above VDD (the SA's reset kick, during precharge)
*  dl_start_mv DL above VDD when the wordline rises in B, D, F (the PREB edge's kick on DL)
*  dd_start_mv |DL-DLB| at that time: a split error left by the SA itself (previous decision)
.include ../cells/rt_sa.spice
.param tsp=0.6n
.param iread=9u
.param cp=5n
* cycle starts (the CLK edges)
.param ta=0 tb={cp} tc={2*cp} td={3*cp} te={4*cp} tf={5*cp}
* in a cycle: SAE falls at +tsf (0: cleared by CLK), PREB rises at +tph (ACT at +1.1 ns, step 2
* +0.1 ns), the wordline and SEL at +twl (step 3), SAE 50 % at +twl+tsp
.param tsf=0 tph=1.2n twl=1.7n
VDD vdd 0 {vdd}
* SAE: read cycles A, B, D, F rise at the split; falls in B, C, E, F at +tsf
VSAE sae 0 PWL(0 0
+ {ta+twl+tsp-25p} 0 {ta+twl+tsp+25p} {vdd}
+ {tb+tsf} {vdd} {tb+tsf+50p} 0 {tb+twl+tsp-25p} 0 {tb+twl+tsp+25p} {vdd}
+ {tc+tsf} {vdd} {tc+tsf+50p} 0
+ {td+twl+tsp-25p} 0 {td+twl+tsp+25p} {vdd}
+ {te+tsf} {vdd} {te+tsf+50p} 0
+ {tf+twl+tsp-25p} 0 {tf+twl+tsp+25p} {vdd})
* PREB: high at +tph; low 0.7 ns after SAE in reads, at +3.3 ns in writes
VPREB preb 0 PWL(0 0
+ {ta+tph} 0 {ta+tph+50p} {vdd} {ta+twl+tsp+0.7n} {vdd} {ta+twl+tsp+0.75n} 0
+ {tb+tph} 0 {tb+tph+50p} {vdd} {tb+twl+tsp+0.7n} {vdd} {tb+twl+tsp+0.75n} 0
+ {tc+tph} 0 {tc+tph+50p} {vdd} {tc+3.3n} {vdd} {tc+3.35n} 0
+ {td+tph} 0 {td+tph+50p} {vdd} {td+twl+tsp+0.7n} {vdd} {td+twl+tsp+0.75n} 0
+ {te+tph} 0 {te+tph+50p} {vdd} {te+3.3n} {vdd} {te+3.35n} 0
+ {tf+tph} 0 {tf+tph+50p} {vdd} {tf+twl+tsp+0.7n} {vdd} {tf+twl+tsp+0.75n} 0)
* SEL (mux leg on): the wordline window of reads, the write window of writes
VSEL sel 0 PWL(0 0
+ {ta+twl} 0 {ta+twl+20p} 1 {ta+twl+tsp+0.6n} 1 {ta+twl+tsp+0.62n} 0
+ {tb+twl} 0 {tb+twl+20p} 1 {tb+twl+tsp+0.6n} 1 {tb+twl+tsp+0.62n} 0
+ {tc+twl} 0 {tc+twl+20p} 1 {tc+3.2n} 1 {tc+3.22n} 0
+ {td+twl} 0 {td+twl+20p} 1 {td+twl+tsp+0.6n} 1 {td+twl+tsp+0.62n} 0
+ {te+twl} 0 {te+twl+20p} 1 {te+3.2n} 1 {te+3.22n} 0
+ {tf+twl} 0 {tf+twl+20p} 1 {tf+twl+tsp+0.6n} 1 {tf+twl+tsp+0.62n} 0)
* the read cell: on BL for reads of 0 (A, D), on BLB for reads of 1 (B, F)
IBL bl 0 PWL(0 0
+ {ta+twl} 0 {ta+twl+20p} {iread} {ta+twl+tsp+0.6n} {iread} {ta+twl+tsp+0.62n} 0
+ {td+twl} 0 {td+twl+20p} {iread} {td+twl+tsp+0.6n} {iread} {td+twl+tsp+0.62n} 0)
IBLB blb 0 PWL(0 0
+ {tb+twl} 0 {tb+twl+20p} {iread} {tb+twl+tsp+0.6n} {iread} {tb+twl+tsp+0.62n} 0
+ {tf+twl} 0 {tf+twl+20p} {iread} {tf+twl+tsp+0.6n} {iread} {tf+twl+tsp+0.62n} 0)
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
SPRE vdd bl pre 0 swpre
SPREB vdd blb pre 0 swpre
CBL bl 0 13f
CBLB blb 0 13f
CDL dl 0 6f
CDLB dlb 0 6f
XDUT dl dlb preb sae q vdd 0 rt_sa
CQ q 0 20f
* the capacitance probe: a second rt_sa, SAE low, PREB high, DL/DLB at VDD
VCDL dlc 0 dc {vdd} ac 1
VCDLB dlbc 0 {vdd}
XCAP dlc dlbc vdd 0 qc vdd 0 rt_sa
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
save v(dl) v(dlb) v(q) v(sae) v(preb) v(vdd)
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
* D SAE (recharge under SAE high, write 0 under SAE low), low D+1 ns .. F SAE (write 1),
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
print split_mv sae_q_ns q_ok pre_ns dl_over_mv dl_start_mv dd_start_mv
.endc
.end

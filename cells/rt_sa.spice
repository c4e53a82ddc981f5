* rt_sa: sense amplifier of one bit of ratiotimed-sram.
* Ports: DL DLB (data lines from the 4:1 mux), PREB (precharge, active low), SAE (sense enable),
* Q (read data, 20 fF), VDD, VSS. Q = 1 when DL > DLB at SAE's rise; Q changes only on a SAE rise.
*
* Blocks: DL/DLB precharge and equalizer on PREB (DR2: released with the bitlines, SAE never
* touches DL); NMOS-input StrongARM (inner nodes X1 X2 and outputs ON OP reset high on SAE low,
* weak tail on SAE, strong tail on SAED, a copy of SAE delayed on its rise only); two equal
* inverters SN = not ON, RN = not OP; a NOR SR latch that holds through SAE low (SN = RN = 0);
* the Q driver. Node names that benches probe: ON OP X1 X2 T SN RN QL QLB SAED.
*
* Sizing basis: the author's own runs with the kit's models through `signoff sim`:
*  [S1] offset sensitivity: offset shift for a 10 mV gate shift on one device of a pair,
*       offset bench at tt on the schematic (first cut);
*  [S2] SAE 50 % to Q 50 % with ideal DL/DLB (split 110 mV) into 20 fF, at ss (first cut);
*  [X]  benches/sa_timing.sp on the drawn cell's extraction (layout/rt_sa.py), at a corner:
*       signoff sim build/h-sa/rt_sa_t.toml sa_timing --corner C  (rt_sa_t.toml is
*       signoff/rt_sa.toml with the sa_timing bench added); runs fin (first cut), a1..a7 below;
*       stage times from build/h-sa/probe.py on the same deck with the inner nodes saved;
*  [V]  the same deck at ss on the extraction of run a1 or a2 with device sizes edited in the
*       extracted netlist (build/h-sa/var.py; wires as drawn for the old sizes);
*  [O]  benches/offset.sp, 30 mismatch samples at tt on the schematic (build/h-sa/sch/*.toml,
*       --schematic), to compare sizes; [O300] 300 samples at tt on the extraction.
* Pelgrom from the kit: sigma(dVt) of one nfet_01v8 = 3.356 mV um / sqrt(W L) times its size
* factor (1.12 x 1.03 x 1.03 at 4/0.5), of one pfet_01v8 = 5.856 mV um / sqrt(W L).
*
* Why the StrongARM is shaped so: with the input common mode at VDD the input pair leaves
* saturation as soon as X1/X2 fall, and the latch nfets (M3/M4) then steer the current as much as
* the pair does: [S1] gains, in input mV per mV of dVt, were 1.25 with one strong tail, 0.49 with
* a weak tail alone. The weak tail integrates the input first; the strong tail, on SAE delayed,
* then regenerates. The delay and the weak tail's size set the offset against the speed: [O]
* and [O300] below. On the extraction the wires of the first cut (ON/OP 16.5 fF each, SN/RN 12,
* SAED 6.8, T 7.6 fF) made SAE to Q 1.02 ns at tt and reads after reads wrong at ss and sf [X fin].
.subckt rt_sa DL DLB PREB SAE Q VDD VSS
*
* --- DL/DLB precharge and equalizer (PREB low). Layout VDD|XP1|DL|XPE|DLB|XP2|VDD, so DL and
* DLB are each a shared stripe (half of it to each device). 0.84 um: the StrongARM's reset pushes
* its input gates' channel charge into DL (about 13 fC); 0.84 um holds DL within 0.12-0.18 V of
* VDD while it does and restores a written 0 V to VDD-10 mV in 0.40 ns at ss on the schematic,
* 0.45 ns at tt on the extraction [X a3, pre_ns]. The equalizer only evens out the pair: 0.42.
XP1 DL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
XPE DL PREB DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71
XP2 DLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
*
* --- StrongARM
* input pair, separate instances: 4/0.5 (2 um2), sigma(dVt) of the pair 3.96 mV, gain 0.97 [S1].
* Its gate is off while SAE is low (T and X at VDD-Vt), so DL sees little more than overlap.
XM1 X1 DL T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM2 X2 DLB T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
* weak tail 3/0.5 on SAE: the pair integrates the split on it until SAED. Against 0.42/0.5 it cut
* both the offset and the delay: [O] 8.95 -> 7.37 mV, [V] at ss 0.724 -> 0.661 ns (runs U1, W3;
* 0.84, 1.26, 2 and 4 um lay between or at the same figures: V1, V2, U4, W4)
XM0 T SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* strong tail 4/0.15 on SAED: regeneration; 2 um -> 4 um took 40 ps off SAE to Q at ss [V e5]
XM0B T SAED VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* SAED: SAE delayed on its rise by XS2 (slow fall of SAEB, long nfet) and XS3 (rise of SAED);
* the fall is fast (XS1, XS4 1 um), so the strong tail turns off with SAE and the reset starts at
* once: with 0.42 um the strong tail stayed on 0.4 ns into the reset at ss [X fin], and OP was
* still at 1.20 V when the next read began. XS3 sets the delay and so the offset against the
* speed: XS3 2/0.15, 1/0.15 and 0.64/0.15 gave [O300] 9.38, 8.42 and 8.63 mV (+-0.35 mV of
* sampling error each) and SAE to Q 0.668, 0.688 and 0.699 ns at ss, 0.690, 0.702 and 0.717 ns
* at fs [X a4, a5, a7]; XS2 0.35 against 0.15 um moved neither beyond that error [X a3, a4].
XS1 SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 SAED SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XS4 SAED SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch nfets 4/0.3: the second-largest offset term, gain 0.79 [S1]; 4/0.3 gives sigma(dVt) 5.6 mV
* of the pair. L 0.3 and not 0.15: the size factor at 0.15 um doubles sigma for the same area;
* 0.4 um did not lower the offset [O U5: 9.26 against 8.95 mV]
XM3 ON OP X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM4 OP ON X2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=0.58 pd=8.58 ps=4.29
* latch pfets 2/0.15: they act only once ON/OP are far below VDD, gain 0.035 [S1]; with 1/0.3 a
* balanced decision hung near 0.65 V at ss, with 2/0.15 every trial decides within 3 ns at ss.
XM5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets on SAE low, 1/0.15: they also charge T through the pair (T is not reset: a pfet on T put
* every terminal of the pair at VDD and stalled the trim bench, doc/failures.md). With 0.42 um
* the extracted ON/OP/X/T took 1.5 ns at ss and the next read decided wrong [X fin, ss]; with
* 1 um OP is within 5 mV of VDD when the next wordline rises and every read is right [X a1].
XR1 ON SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 OP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- SN/RN inverters: equal loads on ON and OP whatever the latch holds (a NAND latch on ON/OP
* loads them by its state: +-1.8 mV of offset that follows the previous read [S1]). A high
* switching point, 3.36/0.84, starts SN's rise early on ON's slow fall: ON 50 % to SN 50 % at ss
* 265 -> 195 ps [V e3, v1]; the nfet only resets SN, with SAE low.
XIA1 SN ON VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.72 ps=7.72
XIA2 SN ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIB1 RN OP VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.72 ps=7.72
XIB2 RN OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* --- NOR SR latch: QL = NOR(RN, QLB), QLB = NOR(SN, QL); SN = RN = 0 holds (SAE low).
* set nfets (on SN, RN) 2.52 and the Q driver's pfet 6 um: SN to Q at ss 260 -> 160 ps [V w1 ->
* w2, 0.786 -> 0.724 ns]; series pfets 2.5 for QLB's rise (the reset path), holding nfets 1.26
XLA1 LA RN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.363 as=0.725 pd=2.79 ps=5.58
XLA2 QL QLB LA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.363 pd=5.58 ps=2.79
XLA3 QL RN VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.365 as=0.73 pd=3.10 ps=6.20
XLA4 QL QLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
XLB1 LB SN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.363 as=0.725 pd=2.79 ps=5.58
XLB2 QLB QL LB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.363 pd=5.58 ps=2.79
XLB3 QLB SN VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.365 as=0.73 pd=3.10 ps=6.20
XLB4 QLB QL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
*
* --- Q driver for 20 fF: inverter on QLB (pfet 6 um, above) and XD3, a nfet on RN in parallel
* with its nfet, which pulls Q down as soon as RN rises instead of waiting for QLB's rise through
* the series pfets; 3 -> 4.5 um took 48 ps off Q's fall at ss [V e4]. It outdrives the pfet until
* QLB turns that off; with SN = RN = 0 the inverter holds Q. XD2 only holds Q low: 1 um (its
* size was not swept on its own). A pfet on ON straight to Q (and its twin on OP) was faster by
* 100 ps but its mismatch added to the offset: [O] 8.9 -> 10.8 mV (runs T1, S1).
XD1 Q QLB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2 Q QLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 Q RN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends rt_sa

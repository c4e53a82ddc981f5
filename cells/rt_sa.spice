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
* Sizing basis. tables/ did not exist when this was sized: every figure below is from the
* author's own sweeps, made with the kit's models through `signoff sim`'s model set (tt, ss):
*  [S1] offset sensitivity: offset shift for a 10 mV gate shift on one device of a pair,
*       offset bench at tt (binary search, 0.12 mV resolution);
*  [S2] SAE 50 % to Q 50 % with ideal DL/DLB (split 110 mV) into 20 fF, stage by stage, at ss;
*  [S3] benches/sa_timing.sp at tt and ss (DL capacitance, restore after a write, kicks).
* Pelgrom from the kit: sigma(dVt) of one nfet_01v8 = 3.356 mV um / sqrt(W L) times its size
* factor (1.12 x 1.03 x 1.03 at 4/0.5), of one pfet_01v8 = 5.856 mV um / sqrt(W L); a pair's
* difference is sqrt(2) times that. Offset sigma = sqrt(sum (gain_i sigma_i)^2) over the pairs.
*
* Why the StrongARM is shaped so: with the input common mode at VDD the input pair leaves
* saturation as soon as X1/X2 fall, and the latch nfets (M3/M4) then steer the current as much as
* the pair does: [S1] gains, in input mV per mV of dVt, were 1.25 with one strong tail, 0.49 with
* a weak tail alone (but 0.9 ns of regeneration at ss). The weak tail integrates the input first;
* the strong tail, on SAE delayed by 2 long-channel inverters (rise only), then regenerates.
* [S1] gains of the final sizes: input 1.0, latch nfet 0.80, latch pfet 0.035, resets 0.01,
* SN/RN inverters 0.01-0.04: estimated sigma 6.1 mV against the 8 mV budget (limit 15 mV).
.subckt rt_sa DL DLB PREB SAE Q VDD VSS
*
* --- DL/DLB precharge and equalizer (PREB low). Layout VDD|XP1|DL|XPE|DLB|XP2|VDD, so DL and
* DLB are each a shared stripe (half of it to each device). 0.84 um: the StrongARM's reset pushes
* its input gates' channel charge into DL (about 13 fC, [S3]); 0.84 um holds DL within 0.12-0.18 V
* of VDD while it does and restores a written 0 V to VDD-10 mV in 0.40 ns at ss ([S3], budget
* about 1.5 ns); 0.42 um let DL reach VDD+0.45 V. The equalizer only evens out the pair: 0.42.
XP1 DL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
XPE DL PREB DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71
XP2 DLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
*
* --- StrongARM
* input pair, separate instances: 4/0.5 (2 um2), sigma(dVt) of the pair 3.96 mV, gain 0.97 [S1]:
* 3.9 mV of the 5.9 mV. Its gate is off while SAE is low (T and X at VDD-Vt), so DL sees little
* more than overlap: C_DL of the whole SA 4.6 fF at tt, 4.7 fF at ss [S3] (budget 5-7 fF).
* Drain X shared with M3/M4's source (both 4 um), source T shared by the pair.
XM1 X1 DL T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
XM2 X2 DLB T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
* weak tail 0.42/0.5 on SAE: a few tens of uA, so the pair integrates the split at low
* overdrive before M3/M4 conduct; it sets the latch nfets' gain to 0.5-0.8 [S1]
XM0 T SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* strong tail 2/0.15 on SAED: regeneration; with it SAE to ON/OP at VDD/2 is 0.40 ns at ss [S2]
XM0B T SAED VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* SAED: SAE delayed on its rise by the long nfet of XS2 and long pfet of XS3 (0.35 um), about
* 0.13 ns at tt; the fall is fast (short pfet, short nfet), so the strong tail turns off with SAE.
* 0.35 um trades gain against speed [S1, S2]: 0.15 um gave latch gain 0.93, 0.5 um gave 0.48
* but 0.42 ns to ON/OP at ss.
XS1 SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 SAED SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 SAED SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch nfets 4/0.3: the second-largest term, gain 0.79 [S1]; 4/0.3 gives sigma(dVt) 5.6 mV of
* the pair, 4.4 mV at the input (2/0.3: 8.8 mV, 6.9 mV at the input). L 0.3 and not 0.15: the
* size factor at 0.15 um doubles sigma for the same area.
XM3 ON OP X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=0.58 pd=8.58 ps=4.29
XM4 OP ON X2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=0.58 pd=8.58 ps=4.29
* latch pfets 2/0.15: they act only once ON/OP are far below VDD, gain 0.035 [S1] (0.5 mV). They
* set where a balanced decision hangs: with 1/0.3 both outputs sat near 0.65 V at ss, the nfets
* barely on, and an input 0.1-0.4 mV from the flip point was still undecided 3 ns after SAE;
* with 2/0.15 the balance point is higher and every such trial decides within 3 ns at ss.
XM5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets on SAE low, minimum size: SAE falls about 1 ns before the next rise, and the reset then
* has that time; smaller devices inject less charge at SAE's rise (0.84 um changed nothing in
* speed and offset, [S1, S2]). T is not reset: it rises to VDD-Vt through the pair.
XR1 ON SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 OP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- SN/RN inverters: equal loads on ON and OP whatever the latch holds. A NAND latch on ON/OP
* directly loads them by the state of the latch (an inverted or an off channel): +-1.8 mV of
* offset that follows the previous read, and 60 mV with the NAND's input on its top nfet [S1].
* 1.68/1.26: gain 0.01-0.04 [S1]; 0.10-0.12 ns at ss [S2].
XIA1 SN ON VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.72 ps=7.72
XIA2 SN ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIB1 RN OP VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.72 ps=7.72
XIB2 RN OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* --- NOR SR latch: QL = NOR(RN, QLB), QLB = NOR(SN, QL); SN = RN = 0 holds (SAE low).
* nfets 1.26 for QLB's fall (the set path, 0.06 ns at ss); series pfets 2.5 for QLB's rise
* (the reset path, 0.135 ns at ss) [S2]
XLA1 LA RN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.363 as=0.725 pd=2.79 ps=5.58
XLA2 QL QLB LA VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.363 pd=5.58 ps=2.79
XLA3 QL RN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
XLA4 QL QLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
XLB1 LB SN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.363 as=0.725 pd=2.79 ps=5.58
XLB2 QLB QL LB VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.363 pd=5.58 ps=2.79
XLB3 QLB SN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
XLB4 QLB QL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.10
*
* --- Q driver for 20 fF: inverter on QLB (4/2, 0.09 ns at ss [S2]) and a 3 um nfet on RN in
* parallel with its nfet, which pulls Q down as soon as RN rises instead of waiting for QLB's
* rise through the series pfets (Q's fall 0.72 -> 0.58 ns at ss with ideal inputs [S2]). It
* outdrives the inverter's pfet until QLB turns that off; with SN = RN = 0 the inverter holds Q.
XD1 Q QLB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 Q QLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 Q RN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XD4 Q ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 VDD OP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rt_sa

* rt_sa: sense amplifier of one bit of ratiotimed-sram.
* Ports: DL DLB (data lines from the 4:1 mux), PREB (precharge, active low), SAE (sense enable),
* Q (read data, 20 fF), VDD, VSS. Q = 1 when DL > DLB at SAE's rise; Q changes only on a SAE rise.
*
* Operation (architecture, rt_sa row; design review DR23, DR27): SEL/SELB fall and the wordline
* ends when SAE rises, so the StrongARM decides on DL/DLB held and cut off from the bitlines (the
* data line's own 12 fF or so each); PREB falls 0.3-0.5 ns after SAE's rise and SAE falls after
* PREB, so the StrongARM's reset kick on DL goes into the DL precharge.
* Blocks: DL/DLB precharge and equalizer on PREB (DR2: released with the bitlines, SAE never
* touches DL); NMOS-input StrongARM with one tail on SAE (ON, OP, X1 and X2 reset to VDD on SAE
* low; T follows the higher data line less a threshold through the pair); two equal inverters
* SN = not ON, RN = not OP; a NOR SR latch that holds through SAE low (SN = RN = 0); the Q driver.
* Node names that benches probe: ON OP X1 X2 T SN RN QL QLB.
* SAE's load: the tail's gate and the four resets' gates, 7 um of 0.15 um gate, 8.1-9.0 fF on
* the schematic and 25.6-26.3 fF with the drawn wire (sa_timing c_sae_ff); the SA's share of C_DL
* is 4.0-4.1 fF on the schematic and 11.9-12.3 fF drawn (c_dl_ff).
*
* Sizing basis (the runs named below, sa_timing and offset with the conditions above):
*  [T] benches/sa_timing.sp at ss, SAE 50 % to Q 50 % with a 110 mV split into 20 fF, on the
*      schematic and on the extraction of layout/rt_sa.py drawn with the sizes tried;
*  [O] benches/offset.sp, 30 mismatch samples at tt (sigma): DL and DLB at VDD - 0.1 V, cut off at
*      SAE's rise with 12 fF each as in the macro, one decision from rest; not an offset on
*      inputs held by sources;
*  [E] sa_timing's energy a read (e_core_pj, the Q load's share apart).
*  Runs: `signoff sim signoff/sram.toml sa_timing --corner C [--schematic]` and `signoff sim
*  signoff/sram.toml offset --corner tt --samples 30 --schematic` with the sizes edited (scratch
*  run folders, not committed); the first cut before this one (two tails and an SAE delay, pair
*  4/0.5, latch 4/0.3, X resets, SN/RN 3.36 um, Q driver 6 um) gave [O] 5.5 mV, [T] 0.37 ns on
*  the schematic and 0.77 ns on its extraction, [E] 0.68 pJ at ss on its extraction.
* These sizes, at commit 5f3d487: [O] 9.21 mV on the schematic (30 samples), 7.23 mV on the
* extraction (`signoff run signoff/rt_sa.toml`, 30 samples); [T] on the extraction 0.39 ns at tt,
* 0.55 at ss, 0.28 at ff, 0.48 at sf, 0.54 at fs (0.21, 0.29, 0.15, 0.26, 0.28 on the
* schematic); [E] 0.47 pJ at tt on the extraction, 0.25 on the schematic (`signoff sim
* signoff/sram.toml sa_timing --corner tt,ss,ff,sf,fs [--schematic]`, and `signoff sim
* signoff/sram.toml offset --corner tt --samples 30 --schematic`). SAE must stay high at least
* 0.4 ns: with PREB 0.3 ns and SAE's fall 0.1 ns after it every read is right at every corner;
* with 0.2 + 0.1 ns the latch is not set at ss (the run deck with tpd and tsd edited).
* Pelgrom from the kit: sigma(dVt) of one nfet_01v8 = 3.356 mV um / sqrt(W L) times its size
* factor (about 1.19 at 0.5 um), of one pfet_01v8 = 5.856 mV um / sqrt(W L).
* Energy: each read resets ON, OP, X1, X2 and T and switches SN or RN, the latch and Q; the drawn
* wire on ON/OP (about 12 fF each), SN/RN, QL/QLB (6-8 fF) and SAE (11 fF) is about half of it
* (0.47 against 0.25 pJ at tt), so the devices are sized to what the offset and the wire need.
* Standby (SAE and PREB low, 105 C, sa_timing i_stby): 1.07 uA at ff with Q = 0, 0.75 uA with
* Q = 1, nearly all subthreshold current of the SN/RN inverters' pfets, the NOR latch's pfets and
* the Q driver's pfet. With pfet_01v8_hvt on all seven it was 2 nA, but SAE to Q at ss rose by
* 131 ps on the extraction (80 ps for the inverters and the latch alone, which leave 321 nA);
* that is more than the few tens of ps the architecture allows, so they stay svt here.
.subckt rt_sa DL DLB PREB SAE Q VDD VSS
*
* --- DL/DLB precharge and equalizer (PREB low). Layout VDD|XP1|DL|XPE|DLB|XP2|VDD. 0.84 um:
* restores a written 0 V to VDD-10 mV in 0.57 ns at ss on the schematic, 0.87 ns on the extraction
* [T pre_ns] (the window is about 2.9 ns), and takes the reset's kick on DL (see XR3, XR4) back
* to VDD within the window. The equalizer only evens out the pair.
XP1 DL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
XPE DL PREB DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71
XP2 DLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26
*
* --- StrongARM
* input pair 4/0.3, separate instances (two 2 um fingers each, cross-quad). The pair is in series
* with the latch nfets while ON falls, so its W/L sets SAE to ON: 3/0.5 -> 3/0.3 took [T] 0.639 ->
* 0.593 ns at ss on the extraction, but [O] rose to 12.7 mV on the extraction (30 samples); 4/0.3
* with the latch at 4/0.3: 0.547 ns, [O] 9.1 mV on the extraction, 7.5 mV on the schematic (100
* samples; 3/0.5 with the latch at 3/0.3 7.6 mV). Earlier steps on the schematic: 2/0.5 gave [O]
* 11.0-11.8 mV, 3/0.5 9.5 mV (latch 2/0.3). Its channel kicks DL down by about 0.3 V common mode
* once SAE rises (DL isolated); the precharge takes it back.
XM1 X1 DL T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 X2 DLB T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one tail 3/0.15 on SAE (two 1.5 um fingers on the axis). The first cut's weak tail on SAE and
* strong tail on a delayed SAE (SAEB, SAED) integrated first and lowered the latch's share of the
* offset, [O] 8.7 against 11.8 mV at the same small pair and latch, but at ss it was 70 ps slower
* [T 0.43 against 0.36 ns, schematic], and the delay's nets cost SAE load and wire; the larger
* pair and latch buy the offset back. 1.5 um: [T] 0.36 ns (schematic); 3 um with the pair at 3 um;
* 4 um with the pair and latch at 4 um was 3 ps faster than 3 um on the extraction for 1.2 fF
* more on SAE (two 1.5 um fingers on the axis, apart from the pair's 2 um fingers).
XM0 T SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* latch nfets 4/0.3 (two 2 um fingers each, cross-quad): with one tail the latch's offset gain is
* about 1.25 (the first cut's sensitivity runs: input mV per mV of dVt); 2/0.3 gave [O] 11.0 and 3/0.3 10.0 mV at the 2 um pair; L 0.4
* no better than W 3 [O 11.0 mV]; 4/0.3 goes with the 4 um pair (same fingers, one diffusion).
XM3 ON OP X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OP ON X2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pfets 1/0.15 (one finger each): they act only once ON/OP are far below VDD; they restore
* the losing output (OP sits near 1.1 V at ss until they do); 0.6 um was 70 ps slower on the
* extraction [T 0.715 against 0.647 ns, with the inverters at 2 um, pair at 3/0.5]; 1.5 um 10 ps
* slower than 1 um with the pair at 4/0.3.
XM5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* resets of ON, OP, X1 and X2 on SAE low, 1.0/0.15 each: a decision leaves one output, both X
* nodes and T at 0 V, and all must be back before the next SAE rise, 3.33-3.37 ns after SAE's
* fall at ss with a 5 ns clock (altread window_ns). With these ON and OP are within 20 mV of VDD
* 1.17-1.19 ns after SAE's fall at ss and within 1.8 mV of each other at SAE's rise, X1 and X2
* within 7 mV (altread reset_ns, onop_mv, x12_mv; 4 fixed seeds); X resets of 0.5 um took 1.26 ns
* and left 13 mV between X1 and X2 (doc/failures.md). The X nodes' rise to VDD lifts DL/DLB
* through the pair's gates into the DL precharge, 131 mV above VDD at ss and 213 at ff (sa_timing
* dl_over_mv), common to both and back at VDD by the precharge's end (dl_rest_mv, dd_start_mv).
* T has no reset: with the pair's drains at VDD it charges to about VDD - 0.7 V (0.91 V at ss,
* altread t_min_v); a pfet on T put every terminal of the pair at VDD and stalled the trim bench
* (doc/failures.md).
XR1 ON SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 OP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- SN/RN inverters: equal loads on ON and OP whatever the latch holds (a NAND latch on ON/OP
* loads them by its state). The pfet 3/0.15 against a minimum nfet that only resets SN: at ss
* the pfet turns on only once ON is below about 0.6 V (its threshold at -40 C), so SN starts late
* whatever its size: ON 50 % to SN 50 % 230 ps on the extraction at 2 and 3 um alike [T, with the
* pair at 3/0.5]; 3 um for SN's drawn 8 fF.
XIA1 SN ON VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIA2 SN ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB1 RN OP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIB2 RN OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* --- NOR SR latch: QL = NOR(RN, QLB), QLB = NOR(SN, QL); SN = RN = 0 holds (SAE low).
* set nfets 2/0.15 (on SN, RN) for QLB's and QL's drawn 6-8 fF; series pfets 1.5/0.15 for QLB's
* rise (the reset path); holding nfets 0.42. [T] 0.69 against 0.81 ns with the set nfets at 1 um
* (extraction, ss, pair at 3/0.5).
XLA1 LA RN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.435 pd=1.79 ps=3.58
XLA2 QL QLB LA VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79
XLA3 QL RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XLA4 QL QLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLB1 LB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.435 pd=1.79 ps=3.58
XLB2 QLB QL LB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79
XLB3 QLB SN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XLB4 QLB QL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
*
* --- Q driver for 20 fF: inverter on QLB (pfet 3 um) and XD3, a nfet on RN in parallel with its
* nfet, which pulls Q down as soon as RN rises instead of waiting for QLB's rise through the
* series pfets; it outdrives the pfet until QLB turns that off (a crowbar, the larger part of [E]
* in reads of 0). With the pair at 3/0.5, on the extraction at ss / tt [T, E]: XD3 4 um 0.646 ns,
* 0.469 pJ; 2 um 0.643, 0.430; 1.5 um 0.641, 0.413 (three 0.5 um fingers, as XD2); XD1 2 -> 3 um
* took 0.692 -> 0.647 ns at ss with XD3 at 3-4 um. With the pair at 4/0.3, XD1 4 um gives 0.529
* ns at ss for 0.465 pJ at tt (0.550 ns, 0.440 pJ at 3 um), and with the set nfets at 3 um too
* 0.518 ns. XD2 only holds Q low: 0.5 um.
XD1 Q QLB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2 Q QLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3 Q RN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.218 pd=2.29 ps=2.29
.ends rt_sa

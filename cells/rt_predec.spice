* rt_predec: 2-to-4 predecoder of ratiotimed-sram, outputs active low.
* Ports: A1 A0 EN PB0 PB1 PB2 PB3 VDD VSS.
* PBk is low when {A1,A0} = k and EN is high; all outputs are high when EN is low.
* PBk = NAND3(A1 or A1B, A0 or A0B, EN), the address inverters inside.
*
* Load of each output: four rt_wldrv inputs (3.8 um of gate each, about 4.8 fF), a 40 um
* horizontal wire of about 6 fF that rt_rowdec adds as a capacitor, and the NAND's own drains:
* about 29 fF.
*
* Sizing. Start: logical effort for the path ACTW -> NAND3 -> NOR2 -> INV -> INV -> WL (four
* stages, stage effort about 4), with the kit's strengths at ss -40 C: nfet_01v8 L=0.15 about
* 380 uA/um, pfet_01v8_hvt L=0.15 about 70 uA/um (a PMOS/NMOS ratio of 5 at ss, 3.6 at tt), and
* about 1.25 fF of switching gate per um. Then set from the ss simulation of rt_rowdec with its
* loads (benches/rowdec.sp), the access edge first and the end of the access second:
* - EN is the late input (DR15: the address settles before ACTW), so the access edge is the
*   output's fall through the NMOS stack, with EN's device nearest the output (the inner nodes
*   are already discharged by the settled address devices). Three in series, W=2.5 each, as
*   strong as a 0.83 um device: ACTW to PA 50 % in about 70 ps at ss into the 29 fF.
* - EN's PMOS alone pulls the selected output back up when ACTW falls (the address PMOS of the
*   selected gate are off), and that edge ends the access (WL low, architecture step 6): hvt
*   W=3.0, PA back up in about 135 ps at ss. EN input: 5.5 um of gate, about 7 fF; ACTW
*   drives four of them (about 28 fF) in the gated predecoder.
* - The address PMOS only hold an unselected output high while EN is high: W=0.64.
* - All PMOS are pfet_01v8_hvt: in standby the selected NAND3 of the EN=VDD predecoder and the
*   inverters of inputs at 1 hold their PMOS off with VDD across them, and pfet_01v8 at L=0.15
*   leaks about 116 nA/um at ff 105 C against 0.03-0.4 nA/um for the hvt device (DR12). Each
*   (W, L) used (0.64, 1.26, 3.0 at L=0.15) loads at ss, tt and ff.
* - Address inverters: off the timed path (the address is settled before ACTW); each drives two
*   NAND3 address inputs (2 x 3.1 um of gate, about 8 fF): Wn=0.64, Wp=1.26 hvt.
* Junctions: contacted diffusion 0.29 um long (area W x 0.29, perimeter 2 (W + 0.29), gate edge
* counted, as in rt_cell); the uncontacted diffusion between two stacked gates 0.21 um long, half
* of it given to each side.
.subckt rt_predec A1 A0 EN PB0 PB1 PB2 PB3 VDD VSS
* address inverters (true and complement of each address bit)
XIN1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XIP1 A1B A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XIN0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XIP0 A0B A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
* PB0 = NAND3(A1B, A0B, EN): EN at the output, A1x at VSS
XN0E PB0 EN n0a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.263 pd=5.58 ps=2.71
XN0B n0a A0B n0b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.263 pd=2.71 ps=2.71
XN0A n0b A1B VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.725 pd=2.71 ps=5.58
XP0E PB0 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP0B PB0 A0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XP0A PB0 A1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* PB1 = NAND3(A1B, A0, EN)
XN1E PB1 EN n1a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.263 pd=5.58 ps=2.71
XN1B n1a A0 n1b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.263 pd=2.71 ps=2.71
XN1A n1b A1B VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.725 pd=2.71 ps=5.58
XP1E PB1 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1B PB1 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XP1A PB1 A1B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* PB2 = NAND3(A1, A0B, EN)
XN2E PB2 EN n2a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.263 pd=5.58 ps=2.71
XN2B n2a A0B n2b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.263 pd=2.71 ps=2.71
XN2A n2b A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.725 pd=2.71 ps=5.58
XP2E PB2 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2B PB2 A0B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XP2A PB2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* PB3 = NAND3(A1, A0, EN)
XN3E PB3 EN n3a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.263 pd=5.58 ps=2.71
XN3B n3a A0 n3b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.263 pd=2.71 ps=2.71
XN3A n3b A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.263 as=0.725 pd=2.71 ps=5.58
XP3E PB3 EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3B PB3 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XP3A PB3 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends rt_predec

* rt_wldrv: one wordline driver of ratiotimed-sram.
* Ports: PA PB WL VDD VSS. WL = NOR(PA, PB): high when both active-low predecoded lines are low.
* NOR2, then two inverters (polarity kept), into Cword.
*
* Cword, measured (16 rt_cell on a row, bitlines at VDD, storage written, WL switched 0 <-> VDD
* by an ideal source, charge over swing): 78.3 fF at tt, 76.7 fF at ss, 78.3 fF at ff. That is
* 0.56 fF of wire and about 2.15 fF per access gate (W=0.42 L=1.5) per cell: with source and
* drain at the bitline level the access device forms little channel, so each gate is far below
* its W L Cox of about 5 fF. The driver is sized for 80 fF.
*
* Sizing. Start: logical effort at a stage effort near 4 (three stages from PA, path effort
* G H = 2 x 80 fF / 4.8 fF, about 33), with the kit's strengths at ss -40 C: nfet_01v8 L=0.15
* about 380 uA/um, pfet_01v8_hvt L=0.15 about 70 uA/um (ratio 5 at ss, 3.6 at tt), about
* 1.25 fF of switching gate per um. The access edge is WL rising: NOR output rises through two
* hvt PMOS in series, INV1 falls, INV2 rises through its hvt PMOS; the other edges end the
* access (WL low, architecture step 6). The weak series hvt stack is the slowest stage, so it
* was widened beyond the first cut, and the fall-path devices set from the ss simulation of
* rt_rowdec (benches/rowdec.sp; stage delays at ss rise/fall: NOR 138/89 ps, INV1 69/97 ps,
* INV2 138/105 ps, lumped 78 fF load).
* - NOR2: PB settles with the address before ACTW, so its PMOS sits at VDD and PA's PMOS, the
*   late one, sits at the output. Two hvt PMOS W=3.0 in series (as strong as 1.5 um); NMOS
*   W=0.8 each (the output's fall ends the access). PA input 3.8 um of gate, about 4.8 fF.
* - INV1: Wn=1.6 for the access edge; Wp=4.0 hvt (two fingers of 2.0) to end the access
*   quickly: 5.6 um, about 7 fF.
* - INV2, the last stage: Wp=10 hvt (four fingers of 2.5) for the rising WL, Wn=3.0 (two
*   fingers of 1.5): 13 um, about 16 fF, fan-out 4.9 into Cword. A static CMOS inverter:
*   WL reaches VDD and VSS (the bench prints both levels).
* - Every PMOS is pfet_01v8_hvt, the last stage's pull-up above all (DR12): in standby WL is
*   low and INV2's PMOS holds off with VDD across it, as does the NOR's PA PMOS in the four
*   drivers whose PB is low; pfet_01v8 at L=0.15 leaks about 116 nA/um at ff 105 C, the hvt
*   device 0.03-0.4 nA/um. Each (W, L) used, per finger 2.0, 2.5 and 3.0 at L=0.15, loads at
*   ss, tt and ff (the narrow W=0.42 hvt bin is the broken one at ss: L=0.45-0.6 fails BSIM4's
*   parameter check, L=0.4 loads but carries 5 times the current of L=0.35).
*   Fingers of 3.0 um or less: the kit's hvt ff model loses up to half its current per um for
*   fingers of 3.5 to 5.5 um (its bins there), so the ff corner would not be the fastest.
* Junctions: contacted diffusion 0.29 um long (area W x 0.29, perimeter 2 (W + 0.29), gate edge
* counted, as in rt_cell); the diffusion between the two stacked PMOS 0.21 um, half to each side.
* Fingered devices: the drain takes the inner stripes (2 of 5 for nf=4, 1 of 3 for nf=2).
.subckt rt_wldrv PA PB WL VDD VSS
* NOR2 of the active-low lines; PA (the late input) nearest the output
XNA nor PA VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNB nor PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPA nor PA pm VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.315 pd=6.58 ps=3.21
XPB pm PB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.315 as=0.87 pd=3.21 ps=6.58
* INV1
XN1 wlb nor VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP1 wlb nor VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* INV2, the wordline driver: hvt pull-up, off in standby (DR12)
XN2 WL wlb VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XP2 WL wlb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
.ends rt_wldrv

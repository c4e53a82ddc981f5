* rt_replica: replica bitline that times sense enable (DR3, DR4, DR5, DR14, DR16, DR17).
* Ports: RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDD VSS.
* RBL is built like a bitline and precharged like one (DR5): a column of 16 cell places whose two
* bitlines are joined into RBL, every place a replica cell with both storage nodes held low and
* both access devices on RBL, gates on RWL: K = 32 access devices, each carrying a bit cell's read
* current (access W=0.42 L=1.5 in series with a 0.55/0.15 pull-down whose gate is high, as in a
* cell storing 0). A binary 1-2-4 load of MOS capacitors hangs on RBL through transmission gates
* (DR14). TRIM code 0 is the fastest, 7 the slowest. A detector (four inverters) raises RDONE
* when RBL crosses its trip.
*
* Replica equation (architecture, replica timing):
*   split(code) = Vsw*C_RBL(code)/(K*C_col) + Icell*t_res/C_col,  C_RBL(code) = C_RBL0 + code*dC
* The first cut had K=5 and about 40 fF of fixed load (C_RBL0/K about 8 fF): 281-657 mV of split
* at code 0 (DR16). Here K=32 and the fixed load is the two wires, the 32 access junctions, the
* detector's gate, the precharge device and the switches' RBL-side junctions: C_RBL0 = 97-108 fF
* on the drawn column (col on the extraction at the five corners; about 36 fF was planned on the
* schematic), C_RBL0/K about 3.2 fF against C_col = 38-40 fF: split(0) at RBL's trip 91-163 mV,
* over the review's 20-80 mV (signoff/pending). benches/col.sp prints C_RBL0, dC, Vsw, Cbit and
* C_DL at each corner.
* A first version with K=16 (one side of each place) measured C_RBL0 = 29 fF, dC = 31 fF, a step
* of 110-118 mV at tt on the schematic column (benches/col.sp), and split(0) about 110 mV at
* RBL's trip.
* The step: dC*Vsw/(K*C_col); the trim load below is sized on the drawn column (dC 89-95 fF).
*
* The swing of RBL is bounded (DR17): the replica pull-downs take their gate from RDONEB (the
* detector's fourth stage), so once RBL has tripped the cells stop pulling. At the low codes RBL
* still reaches 0 V before the feedback arrives, and RWL's fall kicks it to about -0.57 V
* (steps, rbl_min_v at tt on the drawn column).
* Before the trip RDONEB sits at VDD, as the gate of a cell storing 0 does.
.subckt rt_replica RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDD VSS
* replica cells: access nfet as in rt_cell (W=0.42 L=1.5); the pull-down (as in rt_cell, 0.55/0.15)
* holds RQ low while RDONEB is high; the BLB-side access device loads RWL like a cell's
XRA0 RBL RWL RQ0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD0 RQ0 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB0 RBL RWL RQB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE0 RQB0 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA1 RBL RWL RQ1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD1 RQ1 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB1 RBL RWL RQB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE1 RQB1 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA2 RBL RWL RQ2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD2 RQ2 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB2 RBL RWL RQB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE2 RQB2 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA3 RBL RWL RQ3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD3 RQ3 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB3 RBL RWL RQB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE3 RQB3 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA4 RBL RWL RQ4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD4 RQ4 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB4 RBL RWL RQB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE4 RQB4 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA5 RBL RWL RQ5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD5 RQ5 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB5 RBL RWL RQB5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE5 RQB5 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA6 RBL RWL RQ6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD6 RQ6 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB6 RBL RWL RQB6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE6 RQB6 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA7 RBL RWL RQ7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD7 RQ7 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB7 RBL RWL RQB7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE7 RQB7 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA8 RBL RWL RQ8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD8 RQ8 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB8 RBL RWL RQB8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE8 RQB8 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA9 RBL RWL RQ9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD9 RQ9 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB9 RBL RWL RQB9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE9 RQB9 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA10 RBL RWL RQ10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD10 RQ10 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB10 RBL RWL RQB10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE10 RQB10 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA11 RBL RWL RQ11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD11 RQ11 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB11 RBL RWL RQB11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE11 RQB11 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA12 RBL RWL RQ12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD12 RQ12 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB12 RBL RWL RQB12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE12 RQB12 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA13 RBL RWL RQ13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD13 RQ13 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB13 RBL RWL RQB13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE13 RQB13 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA14 RBL RWL RQ14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD14 RQ14 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB14 RBL RWL RQB14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE14 RQB14 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA15 RBL RWL RQ15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD15 RQ15 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB15 RBL RWL RQB15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE15 RQB15 RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
* No wire load here: the replica is drawn only in the read column (layout/rt_col.py), whose
* extraction carries RBL's wires (about 40 fF at tt, mostly to VSS and to the trim loads).
* precharge to VDD on PREB low, a PMOS as in rt_pre (DR5). RBL carries about 80 fF of its own
* once drawn (wire and junctions), and RWL's fall kicks it below ground after a write (-0.6 V,
* benches/steps.sp at tt); W=0.55 left RBL 346 mV short at the read after a write and 10-57 mV
* short after reads (the same run), which also made a read after a write 14 mV weaker than after
* a read (DR17, DR18). W=2.0, about 2.2 kOhm at tt: 10 mV from -0.6 V in about 1 ns. Each trim
* load has its own precharge device below. The junction adds about 1.5 fF to C_RBL0.
XPRE RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* detector: four inverters. The first one's trip sets Vsw = VDD - V_trip. Balanced (p 1.68, n
* 2.0): an NMOS-heavy first stage (p 0.42, n 1.26) has the least spread of Vsw over the corners
* (1.33-1.4 times against 1.5 here, DC sweeps at the five corners, by hand), but its output rose
* only once RBL neared the NMOS threshold: 100-200 ps from the trip to RDONE at tt
* (benches/col.sp), a delay that follows RBL's slope and so cannot be matched in RWL's lead.
* The first stage drives only the second one's gate. Twice the first size (p 0.84, n 1.0): the
* delay from RBL's trip to SAE then varied 34 ps over the eight codes instead of 44 (steps at
* tt), the part of t_res that the matched path cannot cancel. Gate on RBL about 5 fF.
XDP RD1 RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDN RD1 RBL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2P RD2 RD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2N RD2 RD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* third stage: RDONE, into the SAE path (one nand3 input in rt_ctrl) and the fourth stage
XOP RDONE RD2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XON RDONE RD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* fourth stage: RDONEB falls through a strong NMOS into the 32 pull-down gates (about 28 fF)
XBP RDONEB RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XBN RDONEB RDONE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim loads, sized on the drawn column's extraction (signoff/rt_col.toml, benches/col.sp, five
* corners; "run r5" below is `python3 layout/rt_col.py; signoff run signoff/rt_col.toml` of
* 2026-12-25 08:36 UTC with these sizes). The extracted column carries C_col = 37.7-40.3 fF
* against the schematic's 14.3-16.3 fF (the same bench with --schematic), so the first unit
* (W=4.4 L=1, dC 46 fF) gave steps of 25-34 mV there (DR3).
* Unit: nfet_01v8, one finger W=8.6 L=1.05 (about 80 fF in inversion, Cox about 8.7 fF/um2),
* gate on CLn, source, drain and body at VSS; bit n has 2^n units. dC = 89-95 fF (run r5): a
* least step of 48-82 mV over the corners against the 45 mV budget (ss 47.8, fs 50.3). Larger
* units raise split(7), already 480-905 mV in run r5, over the 600 mV target except at fs.
* Bit 2's units are 10 % longer (L=1.16): with equal units the step from code 3 to 4, where bit 2
* replaces bits 0 and 1, was the least (44.1 mV at tt, 32.1 at fs, W=8.0 L=1.0 run r1, with the
* detector's first stage still at p 0.84, n 1.0), as the
* small bits carry more switch and wire parasitics a unit; L=1.1 lifted it to 66.8 mV at tt
* and 48.4 at fs (run r2, units W=8.6 L=1.0); L=1.16 with L=1.05 for bits 0, 1 is run r5.
* Switches: transmission gates, nfet and pfet alike, fingers of 2.2 um with CL at the chain's
* ends (layout/rt_col.py), so RBL takes only inner diffusions. Their RBL-side junctions and the
* strap-to-strap coupling to CL are the largest part of C_RBL0 after the wire: about 3 fF a
* finger of the pair on the extraction, so C_RBL0 = 97-108 fF (run r5, 82 fF with the first
* 14 fingers) and split(0) = 91-163 mV: over the 80 mV target, the price of the wider switches.
* Widths follow each bit's R*C against the window of the code that first switches it in, not
* its load alone: 4, 7, 10 fingers (8.8, 15.4, 22 um) for 1, 2, 4 units. The lag cost of a bit
* is R*C over that window, and bit 0's window (code 1, 161-394 ps in run r5) is the shortest.
* Measure of the lag: the step from code 0 to 1 over the step that the static C_RBL(1)-C_RBL(0)
* predicts, 0.75/0.49/0.81/0.57/0.87 at tt/ss/ff/sf/fs in run r5 against 0.68/0.51/0.66/0.60/
* 0.87 with the first sizes (same bench, detector's first stage p 0.84, n 1.0): about the same
* fraction. The pfet, weak in RBL's upper
* half at -40 C and 1.62 V, sets it at ss and sf. More fingers on bit 0 (6, 8, 10, run r3) made
* bits 0 and 1 stronger at code 3 than bit 2 at code 4: a step of 16.7 mV at ss.
* Each CLn has its own precharge PMOS, scaled with its load: 3.2 um (two fingers of 1.6) a unit,
* as RBL's own XPRE (about 1 ns to 10 mV) for a unit twice the first one, so a load that was
* switched in is back at VDD with RBL, and a load switched out waits at VDD. Not yet checked
* in the macro's restore bench (steps).
* bit 0: one unit
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTN0 RBL TRIM0 CL0 VSS sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 nf=4 ad=1.232 as=1.892 pd=9.92 ps=14.92
XTP0 RBL TB0 CL0 VDD sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=4 ad=1.232 as=1.892 pd=9.92 ps=14.92
XPC0 CL0 PREB VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.448 as=0.896 pd=3.76 ps=7.52
XC0_0 VSS CL0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.05 ad=2.494 as=2.494 pd=17.78 ps=17.78
* bit 1: two units
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTN1 RBL TRIM1 CL1 VSS sky130_fd_pr__nfet_01v8 w=15.4 l=0.15 nf=7 ad=2.486 as=2.486 pd=19.86 ps=19.86
XTP1 RBL TB1 CL1 VDD sky130_fd_pr__pfet_01v8 w=15.4 l=0.15 nf=7 ad=2.486 as=2.486 pd=19.86 ps=19.86
XPC1 CL1 PREB VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=4 ad=0.896 as=1.344 pd=7.52 ps=11.28
XC1_0 VSS CL1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.05 ad=2.494 as=2.494 pd=17.78 ps=17.78
XC1_1 VSS CL1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.05 ad=2.494 as=2.494 pd=17.78 ps=17.78
* bit 2: four units
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTN2 RBL TRIM2 CL2 VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=10 ad=3.08 as=3.74 pd=24.8 ps=29.8
XTP2 RBL TB2 CL2 VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=10 ad=3.08 as=3.74 pd=24.8 ps=29.8
XPC2 CL2 PREB VDD VDD sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=8 ad=1.792 as=2.24 pd=15.04 ps=18.8
XC2_0 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.16 ad=2.494 as=2.494 pd=17.78 ps=17.78
XC2_1 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.16 ad=2.494 as=2.494 pd=17.78 ps=17.78
XC2_2 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.16 ad=2.494 as=2.494 pd=17.78 ps=17.78
XC2_3 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.6 l=1.16 ad=2.494 as=2.494 pd=17.78 ps=17.78
.ends rt_replica

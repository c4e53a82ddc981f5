* rt_replica: replica bitline that times sense enable (DR3, DR4, DR5, DR16, DR24, DR25, DR26).
* Ports: RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDD VSS (in rt_col, VDD is the replica's own supply
* VDDR, read through its own ammeter).
* RBL is a column of 8 cell places at the cell pitch whose two bitlines are joined into RBL; every
* place is a replica cell with both storage nodes held low and both access devices on RBL, gates
* on RWL: K = 16 access devices, each carrying a bit cell's read current (access W=0.42 L=1.5 in
* series with a 0.55/0.15 pull-down, as in a cell storing 0). A binary 1-2-4 load of MOS
* capacitors hangs on RBL through PMOS switches. TRIM code 0 is the fastest, 7 the slowest. A
* detector of three inverters raises RDONE when RBL crosses its trip.
*
* Replica equation (architecture, replica timing):
*   split(code) = Vsw*C_RBL(code)/(K*C_col) + Icell*t_res/C_col,  C_RBL(code) = C_RBL0 + code*dC
* Every capacitance of the replica scales with K (DR24), so K = 16: split(0) = 20-80 mV wants
* C_RBL0/K <= 2.2 fF against C_col = 35-40 fF (the extraction), C_RBL0 <= 35 fF: half the
* places of the version before (32 devices on 16 places, C_RBL0 97-108 fF, of which about 60 fF
* were the switches' junctions) and so half RBL's wire, PMOS-only switches of a few fingers and
* a detector gate of about 4 fF. The step dC*Vsw/(K*C_col) >= 45 mV at the least Vsw of the five
* corners sets dC (below).
* Measured on the extraction (col, `python3 layout/rt_col.py && signoff run
* signoff/rt_col.toml`, five corners, on the tree of this change, rt_sa as drawn then): C_RBL0
* 43.3-44.6 fF, over the 35 fF target (129 fF printed at fs is the 10 uA probe current against
* the off switches' leakage at 105 C, not a capacitance); dC 44.0-60.0 fF; Vsw 0.59 (fs) to
* 0.93 V (ff); least step 46.7 mV (fs) to 71.8 mV (ff); split(0) 47.9-91.4 mV and split(7)
* 406-687 mV: split(0) over 80 mV at tt, ff, sf and split(7) over 600 mV at tt, ff, sf, because
* Vsw spreads 1.6 times over the corners (fs lowest) while the steps must hold 45 mV at fs.
* RWL carries one wordline's load (DR25): 16 access gates with their source at 0 V, as a row of
* 16 cells has one such gate a cell (the cells' other gates, between bitline-level terminals,
* carry little channel); RWL's wire is the row's (levels/rt_macro.spice).
* The earlier versions and their runs are in doc/failures.md.
.subckt rt_replica RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDD VSS
* replica cells: access nfet as in rt_cell (W=0.42 L=1.5); the pull-down (as in rt_cell, 0.55/0.15)
* with its gate at VDD holds RQ at 0 V, as in a cell storing 0. No feedback from the detector
* into these gates (the version before took them from RDONEB): see the swing note below.
XRA0 RBL RWL RQ0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD0 RQ0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB0 RBL RWL RQB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE0 RQB0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA1 RBL RWL RQ1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD1 RQ1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB1 RBL RWL RQB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE1 RQB1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA2 RBL RWL RQ2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD2 RQ2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB2 RBL RWL RQB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE2 RQB2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA3 RBL RWL RQ3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD3 RQ3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB3 RBL RWL RQB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE3 RQB3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA4 RBL RWL RQ4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD4 RQ4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB4 RBL RWL RQB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE4 RQB4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA5 RBL RWL RQ5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD5 RQ5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB5 RBL RWL RQB5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE5 RQB5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA6 RBL RWL RQ6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD6 RQ6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB6 RBL RWL RQB6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE6 RQB6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRA7 RBL RWL RQ7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD7 RQ7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB7 RBL RWL RQB7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRE7 RQB7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
* No wire load here: the replica is drawn only in the read column (layout/rt_col.py), whose
* extraction carries RBL's wire.
* RBL's swing. The equation fixes RBL's slope: RBL falls Vsw/split times faster than the bitline,
* 10-16 mV/ps at code 0 and 1-3 mV/ps at code 7 (col: windows on the extraction). A stop within
* 150 mV of the trip would have to act within 10-15 ps at code 0, which no gate path does. The
* detector's feedback into the pull-downs (two stages) arrived 0.3-0.6 V below the trip and then
* left the storage nodes floating, so that RWL's fall kicked RBL to -0.6 to -0.8 V all the same
* (col on the schematic, tt and ss, codes 0 and 3): it went. RBL ends where RWL's end leaves it
* (RWL = NOR(RDONE, ACTN), levels/rt_rowdec.spice), about -0.6 V after RWL's fall; the loads stop
* at about |Vtp| of their PMOS switches (below) and never follow RBL below ground.
* Precharge to VDD on PREB low, a PMOS as in rt_pre (DR5): eight fingers of 2.0 um with RBL on
* the four inner diffusions. It restores RBL from about -0.6 V and the selected loads from about
* 0.5 V, C_RBL(7) about 450 fF: 4 um left 173 mV at the next edge at ss (a copy of col on the
* schematic with the extraction's wire added, not committed; PREB low from 3.6 to 5.0 ns); 8 um leaves
* 5-33 mV at code 7 on the extraction (col's restore_mv: ss and sf 33 mV, tt and fs 14 mV; 6 um
* left 38-79 mV). In the macro at ss 8 um left RBL 29 mV short at the edges of the trim bench's
* timed reads at code 5 (the control's precharge window about 1.9 ns; restore time constant
* about 0.36 ns with C_RBL(5) near 290 fF): 16 um, about half the time constant.
XPRE RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 nf=8 ad=2.24 as=2.9 pd=18.24 ps=22.9
* Detector, three inverters (RBL falls, RDONE rises; an odd count keeps RDONE's sense, so two
* stages cannot give it). The control's copy in the wordlines' lead (rt_ctrl) is these three
* stages, sizes as here.
* Stage 1, RD1: skewed to a high trip, PMOS pfet_01v8_lvt 2.0/0.35 against NMOS 0.84/0.5: Vsw =
* VDD - trip = 0.53-0.87 V (DC, five corners, the ratio of 1.0/0.35 against 0.42/0.5), DC gain
* 16-26. Skewed with a pfet_01v8 (1.0/0.15) the gain was 11-18, and on the drawn column that chain
* tripped 0.4-0.6 V late at ss and sf, below the switches' |Vtp|, so the loads fell off before
* the trip (dC 19 fF at ss against 37 at tt, least step 35.6 mV). The stage is the slow one: RBL
* falls 1-11 mV/ps and RD1 rises on the PMOS's current just past its threshold, into stage 2's
* gates and its wire. At 1.0/0.35 against 0.42/0.5 (stage 2 p 0.84) the trip to RDONE took
* 244-275 ps at tt and 331-458 ps at fs on the extraction; twice the stage at the same ratio,
* stage 2 at its minimum, 205-232 and 279-374 ps, for 3 fF more on RBL (col, five corners).
* Gate on RBL about 7 fF; it drives only stage 2.
XD1P RD1 RBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N RD1 RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Stage 2, RDONEB: minimum (0.42/0.42), it drives only stage 3 (about 3 fF) and loads stage 1 least.
XD2P RDONEB RD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2N RDONEB RD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Stage 3, RDONE: rises through 1.68 um into the SAE set (rt_ctrl) and the replica wordline's
* NOR (levels/rt_rowdec.spice), about 10-15 fF with their wire.
XD3P RDONE RDONEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XD3N RDONE RDONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Trim loads. Unit: nfet_01v8 W=5.0 L=1.05 (about 46 fF in inversion, Cox about 8.8 fF/um2), gate
* on CLn, source, drain and body at VSS; bit n has 2^n units. Sized on the extracted column's
* steps (col, five corners): W=5.4 gave a least step of 58-65 mV at tt, ss, ff, sf, more than
* fs needs, so W=5.0. Bit 2's units are longer (L=1.22): with equal units the step from code 3
* to 4, where bit 2 replaces bits 0 and 1, was the least at every corner (29.9 mV at fs, 47.7 at
* tt), as the small bits carry more switch, keeper and wire parasitics a unit; L=1.16 lifted it
* to 39.4 mV at fs, L=1.22 to 47.8 (fs's steps then 47.6-58.5 mV, all codes alike).
* Switches: PMOS only, pfet_01v8_lvt L=0.35. RBL works between VDD and the trip, where a PMOS with
* its gate at 0 V has the drive and the NMOS half of a transmission gate has almost none (DR14's
* case was an NMOS switch); an NMOS would add its junction to C_RBL0 and carry the load below
* ground after the trip. Below about |Vtp| the switch opens, so a selected load stops there
* (DR24). The low-Vt device keeps it closed down to the trip at ss and sf, where pfet_01v8 at
* -40 C opened above it (dC 19 fF at ss and sf on the extraction against 37-49 at tt, ff, fs;
* 36-50 fF with lvt in a copy of col, not committed). CLn at the chain's ends, RBL on the inner diffusions:
* fingers of 2.0 um, 2, 4, 6 for 1, 2, 4 units. Bit 0's R_on (4 um) is 1.1-2.2 kOhm at tt, 1.3-4.0
* kOhm at ss over RBL's working range (DC sweeps), so R_on dC is 57-110 ps at tt against a
* window step of about 84 ps (col, tt): the review's fifth of a step would take switches four to
* six times wider, 10-20 fF more on RBL. The lag shows as a smaller effective dC, which the
* least step (46.7 mV at fs) already counts.
* Keepers: a minimum PMOS from VDD to CLn, gate TRIMn: on while the bit is off and holds the
* unselected load at VDD; off while the bit is on, when RBL's precharge restores CLn through the
* switch. No switched precharge devices (DR24: they drew 1.08 pJ a read).
* bit 0: one unit
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0 RBL TB0 CL0 VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
XK0 CL0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC0_0 VSS CL0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.05 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bit 1: two units
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1 RBL TB1 CL1 VDD sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=4 ad=1.12 as=1.72 pd=9.12 ps=13.74
XK1 CL1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1_0 VSS CL1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.05 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1_1 VSS CL1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.05 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bit 2: four units
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2 RBL TB2 CL2 VDD sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.35 nf=6 ad=1.68 as=2.28 pd=13.68 ps=18.32
XK2 CL2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2_0 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.22 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_1 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.22 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_2 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.22 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2_3 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=1.22 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends rt_replica

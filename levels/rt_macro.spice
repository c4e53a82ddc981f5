* rt_macro (level): the whole 64 x 4 macro. Ports as the architecture: CLK CEN WEN A5..A0 D3..D0
* Q3..Q0 TRIM2..TRIM0 VDD VSS. Row decoder on the left, bit 3's column 15 (in rt_col) farthest
* from it, the replica beside it. Included by the benches with its levels and blocks.
.include rt_bitcol.spice
.include rt_slice.spice
.include rt_rowdec.spice
.subckt rt_macro CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 TRIM2 TRIM1 TRIM0 VDD VSS
* ammeters, one a line of the architecture's energy budget (DR23-DR27): each group of devices
* takes its supply through a 0 V source, so that a bench reads its share of the supply current
* (the energy bench prints each line; i(v.xdut.vam_sa) etc.):
*   VAM_SA   the four sense amplifiers with their Q drivers, and the SAE latch and drive
*   VAM_REP  the replica (rt_replica: RBL, its loads, precharge and detector) and the copy of
*            the detector in the wordline's lead
*   VAM_RWL  the replica wordline's enable and driver
*   VAM_DEC  the wordline enable, the predecoders and the sixteen wordline drivers
*   VAM_COLS the sixteen columns (cells and precharge), the mux legs and the write drivers
*   VAM_CLK  the clock buffer, the flops, the start pulse, the ACT latch and the write timer
*   VAM_PS   PREB, the column select SEL/SELB and WE
VAM_SA VDD VDD_SA 0
VAM_REP VDD VDD_REP 0
VAM_RWL VDD VDD_RWL 0
VAM_DEC VDD VDD_DEC 0
VAM_COLS VDD VDD_COLS 0
VAM_CLK VDD VDD_CLK 0
VAM_PS VDD VDD_PS 0
XCTRL CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE RA5 RA4 RA3 RA2 DQ3 DQ2 DQ1 DQ0 ACTW ACTN
+ PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE VDD_CLK VDD_SA VDD_REP VDD_DEC VDD_RWL
+ VDD_PS VSS rt_ctrl
XROW RA5 RA4 RA3 RA2 ACTW ACTN RDONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 RWL VDD_DEC VDD_RWL VSS rt_rowdec
* bits 0..2
XB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ0 Q0 VDD_COLS VDD_SA VSS rt_slice
XB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ1 Q1 VDD_COLS VDD_SA VSS rt_slice
XB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ2 Q2 VDD_COLS VDD_SA VSS rt_slice
* bit 3: columns 12..14 here, column 15 with its periphery and the replica in rt_col
XC312 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD_COLS VSS rt_bitcol
XC313 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD_COLS VSS rt_bitcol
XC314 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD_COLS VSS rt_bitcol
XCOL BL12 BLB12 BL13 BLB13 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ3 Q3 RWL TRIM2 TRIM1 TRIM0 RDONE VDD_COLS VDD_SA VDD_REP VSS rt_col
* RWL carries about one wordline's load (DR4, DR25): the replica column's 16 access gates (a row
* of 16 cells has 32, each about 2 fF with its terminals at the bitline level; the replica's,
* with their source at 0 V, about 5 fF) in rt_col, and this: RWL runs from the row decoder across
* the array to the replica column beside column 15, a wordline's length of met2, 16 cells' share
* of 1.69 fF each (the wordline wiring of the drawn cell, signoff extract on a 16 x 2 array of it)
CWRWL RWL VSS 27f
.ends rt_macro

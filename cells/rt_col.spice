* rt_col: the read column to be drawn (architecture, levels): bit 3's column 15 with its sixteen
* cells and precharge, bit 3's mux slice (the legs to columns 12..14 reach them through ports),
* bit 3's write driver and sense amplifier, and the replica bitline beside column 15.
* Ports: BL12 BLB12 BL13 BLB13 BL14 BLB14 WL0..WL15 PREB SEL3..SEL0 SELB3..SELB0 WE SAE D Q
*        RWL TRIM2 TRIM1 TRIM0 RDONE VDD VDDS VDDR VSS
* VDDS supplies the sense amplifier alone and VDDR the replica, VDD the rest (column 15's cells
* and precharge, the mux and the write driver): the energy bench reads each through its own
* ammeter (the architecture's energy budget), so the drawing keeps them apart.
* It holds no devices of its own: every size is in its blocks' files. The bit cell is drawn, and
* its extraction carries its share of BL15, BLB15 and the wordlines.
.subckt rt_col BL12 BLB12 BL13 BLB13 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE D Q RWL TRIM2 TRIM1 TRIM0 RDONE VDD VDDS VDDR VSS
* column 15 (A[1:0] = 3 of bit 3), farthest from the row decoder
XPRE BL15 BLB15 PREB VDD rt_pre
XC0 BL15 BLB15 WL0 VDD VSS rt_cell
XC1 BL15 BLB15 WL1 VDD VSS rt_cell
XC2 BL15 BLB15 WL2 VDD VSS rt_cell
XC3 BL15 BLB15 WL3 VDD VSS rt_cell
XC4 BL15 BLB15 WL4 VDD VSS rt_cell
XC5 BL15 BLB15 WL5 VDD VSS rt_cell
XC6 BL15 BLB15 WL6 VDD VSS rt_cell
XC7 BL15 BLB15 WL7 VDD VSS rt_cell
XC8 BL15 BLB15 WL8 VDD VSS rt_cell
XC9 BL15 BLB15 WL9 VDD VSS rt_cell
XC10 BL15 BLB15 WL10 VDD VSS rt_cell
XC11 BL15 BLB15 WL11 VDD VSS rt_cell
XC12 BL15 BLB15 WL12 VDD VSS rt_cell
XC13 BL15 BLB15 WL13 VDD VSS rt_cell
XC14 BL15 BLB15 WL14 VDD VSS rt_cell
XC15 BL15 BLB15 WL15 VDD VSS rt_cell
XMUX BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS rt_mux
XWD D WE DL DLB VDD VSS rt_wdrv
XSA DL DLB PREB SAE Q VDDS VSS rt_sa
XREP RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDDR VSS rt_replica
.ends rt_col

* rt_macro (level): the whole 64 x 4 macro. Ports as the architecture: CLK CEN WEN A5..A0 D3..D0
* Q3..Q0 TRIM2..TRIM0 VDD VSS. Row decoder on the left, bit 3's column 15 (in rt_col) farthest
* from it, the replica beside it. Included by the benches with its levels and blocks.
.include rt_bitcol.spice
.include rt_slice.spice
.include rt_rowdec.spice
.subckt rt_macro CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 TRIM2 TRIM1 TRIM0 VDD VSS
XCTRL CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE RWL RA5 RA4 RA3 RA2 DQ3 DQ2 DQ1 DQ0 ACTW RWLB PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE VDD VSS rt_ctrl
XROW RA5 RA4 RA3 RA2 ACTW RWLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS rt_rowdec
* bits 0..2
XB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ0 Q0 VDD VSS rt_slice
XB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ1 Q1 VDD VSS rt_slice
XB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ2 Q2 VDD VSS rt_slice
* bit 3: columns 12..14 here, column 15 with its periphery and the replica in rt_col
XC312 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XC313 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XC314 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XCOL BL12 BLB12 BL13 BLB13 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE DQ3 Q3 RWL TRIM2 TRIM1 TRIM0 RDONE VDD VSS rt_col
* RWL carries one wordline's load (DR4): a dummy row of sixteen cells on their own lines at VDD
XDUM0 VDD VDD RWL VDD VSS rt_cell
XDUM1 VDD VDD RWL VDD VSS rt_cell
XDUM2 VDD VDD RWL VDD VSS rt_cell
XDUM3 VDD VDD RWL VDD VSS rt_cell
XDUM4 VDD VDD RWL VDD VSS rt_cell
XDUM5 VDD VDD RWL VDD VSS rt_cell
XDUM6 VDD VDD RWL VDD VSS rt_cell
XDUM7 VDD VDD RWL VDD VSS rt_cell
XDUM8 VDD VDD RWL VDD VSS rt_cell
XDUM9 VDD VDD RWL VDD VSS rt_cell
XDUM10 VDD VDD RWL VDD VSS rt_cell
XDUM11 VDD VDD RWL VDD VSS rt_cell
XDUM12 VDD VDD RWL VDD VSS rt_cell
XDUM13 VDD VDD RWL VDD VSS rt_cell
XDUM14 VDD VDD RWL VDD VSS rt_cell
XDUM15 VDD VDD RWL VDD VSS rt_cell
* the dummy row's wordline wire, 0.56 fF a cell as in rt_bitcol
CWRWL RWL VSS 8.96f
.ends rt_macro

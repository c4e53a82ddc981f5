* rt_bitcol (level): one column of the array, its precharge and sixteen cells, row r on WLr.
* Ports: BL BLB WL0..WL15 PREB VDD VSS. Included by the benches; never a listed cell.
.subckt rt_bitcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS
XPRE BL BLB PREB VDD rt_pre
XC0 BL BLB WL0 VDD VSS rt_cell
XC1 BL BLB WL1 VDD VSS rt_cell
XC2 BL BLB WL2 VDD VSS rt_cell
XC3 BL BLB WL3 VDD VSS rt_cell
XC4 BL BLB WL4 VDD VSS rt_cell
XC5 BL BLB WL5 VDD VSS rt_cell
XC6 BL BLB WL6 VDD VSS rt_cell
XC7 BL BLB WL7 VDD VSS rt_cell
XC8 BL BLB WL8 VDD VSS rt_cell
XC9 BL BLB WL9 VDD VSS rt_cell
XC10 BL BLB WL10 VDD VSS rt_cell
XC11 BL BLB WL11 VDD VSS rt_cell
XC12 BL BLB WL12 VDD VSS rt_cell
XC13 BL BLB WL13 VDD VSS rt_cell
XC14 BL BLB WL14 VDD VSS rt_cell
XC15 BL BLB WL15 VDD VSS rt_cell
.ends rt_bitcol

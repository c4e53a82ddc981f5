* rt_slice (level): one bit of the word, bits 0..2: four columns (c = A[1:0]), the 4:1 mux, the
* write driver and the sense amplifier. Bit 3 is built around rt_col (see rt_macro).
* Ports: WL0..WL15 PREB SEL3..SEL0 SELB3..SELB0 WE SAE D Q VDD VDDS VSS (VDDS: the sense
* amplifier alone, a line of the energy budget).
.subckt rt_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE D Q VDD VDDS VSS
XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XCOL2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XCOL3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB VDD VSS rt_bitcol
XMUX BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS rt_mux
XWD D WE DL DLB VDD VSS rt_wdrv
XSA DL DLB PREB SAE Q VDDS VSS rt_sa
* DL/DLB wire across the four columns (met2, about 20 um), drawn only in the read column
CWDL DL VSS 2f
CWDLB DLB VSS 2f
.ends rt_slice

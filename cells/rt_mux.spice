* rt_mux: 4:1 column mux of one bit (DR1). Ports: BL0..BL3 BLB0..BLB3 SEL0..SEL3 SELB0..SELB3
* DL DLB VDD VSS. Each leg is an NMOS pass device, which carries the write's 0 to the cell,
* with a PMOS beside it, which passes the read split near VDD where the NMOS is cut off.
* Sizing: the NMOS (W=0.84 L=0.15) passes a write 0: in series with the write driver it must
* pull BL (13 fF) and DL to the cell's trip against the hvt pull-up (a few uA) within a fraction
* of the write wordline; at sf its on-resistance of about 2 kOhm gives a 50 ps time constant.
* The PMOS (W=0.84 L=0.15) passes the read split: with BL and DL within 0.4 V of VDD its
* overdrive is the full VDD-|Vtp|, about 1 kOhm, so DL follows BL within a few ps of Cbit*R.
* Each leg adds the junction of both devices to DL; four legs cost about 4 fF of C_DL.
* No wire loads here: the mux is drawn in the read column (layout/rt_col.py), whose extraction
* carries DL and DLB; rt_slice adds them for the slices that are still schematics.
.subckt rt_mux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS
* column 0
XN0 BL0 SEL0 DL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XP0 BL0 SELB0 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XNB0 BLB0 SEL0 DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XPB0 BLB0 SELB0 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
* column 1
XN1 BL1 SEL1 DL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XP1 BL1 SELB1 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XNB1 BLB1 SEL1 DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XPB1 BLB1 SELB1 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
* column 2
XN2 BL2 SEL2 DL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XP2 BL2 SELB2 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XNB2 BLB2 SEL2 DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XPB2 BLB2 SELB2 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
* column 3
XN3 BL3 SEL3 DL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XP3 BL3 SELB3 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XNB3 BLB3 SEL3 DLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
XPB3 BLB3 SELB3 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
.ends rt_mux

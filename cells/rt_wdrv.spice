* rt_wdrv: write driver of one bit. Ports: D WE DL DLB VDD VSS. While WE is high it drives DL to
* D and DLB to the complement, rail to rail; while WE is low both outputs float (the SA's
* precharge holds DL/DLB at VDD between accesses, DR2).
* Sizing: the pull-down stack (two nfet_01v8 W=1.0 L=0.15 in series, about 1.5 kOhm at sf)
* with the mux NMOS in series pulls DL+BL (about 25 fF) below the cell's trip in under 0.1 ns
* at sf, a small part of the write wordline (DR7). The pull-ups only keep the high side at VDD
* against coupling; they are smaller (pfet W=0.84 in series).
.subckt rt_wdrv D WE DL DLB VDD VSS
* local complements of D and WE (minimum inverters: they drive two gates each)
XDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWBN WEB WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWBP WEB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* DL low when writing 0: stack WE, DB
XN1 DL WE N1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XN2 N1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
* DLB low when writing 1: stack WE, D
XN3 DLB WE N3 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
XN4 N3 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
* DL high when writing 1: stack WEB, DB
XP1 DL WEB P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XP2 P1 DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
* DLB high when writing 0: stack WEB, D
XP3 DLB WEB P3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XP4 P3 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
.ends rt_wdrv

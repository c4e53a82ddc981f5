* rt_pre: bitline precharge and equalizer of one column (DR1: PMOS to VDD, a level that follows
* VDD both ways). Ports: BL BLB PREB VDD. PREB low = precharge on.
* Sizing: after a write one bitline is at 0 V; it must be back within 10 mV of VDD before the
* next CLK (architecture step 7), with about 1.5 ns left at ss. Cbit is about 13 fF; a
* pfet_01v8 W=0.55 L=0.15 carries about 100 uA at ss from 0 V (tables/gmid_pfet_01v8_ss.csv),
* 0.2 ns to the mid rail and a tail of a few time constants, well inside the window. Larger
* devices would only add junction load to Cbit.
.subckt rt_pre BL BLB PREB VDD
* precharge devices, one per line
XP1 BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.080 pd=1.68 ps=0.84
XP2 BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.080 pd=1.68 ps=0.84
* equalizer: ties the two lines while precharging, so the residue of a write is shared and
* removed from both lines at once (minimum width: it only moves the small difference)
XEQ BL PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rt_pre

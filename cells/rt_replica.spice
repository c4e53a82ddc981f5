* rt_replica: replica bitline that times sense enable (DR3, DR4, DR5, DR14).
* Ports: RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDD VSS.
* RBL is built like a bitline and precharged like one (DR5): 16 cell places on it, of which
* K=5 are replica cells storing 0 (their storage node hard-tied low) with the access gate on
* RWL, and 11 are load cells drawn as their access devices with the gate at VSS; the same
* met1 wire load as a bitline; a precharge PMOS like rt_pre's on PREB.
* A binary 1-2-4 load of MOS capacitors hangs on RBL through transmission gates (DR14: an
* NMOS switch would not conduct in RBL's upper half, where the load must count). TRIM code 0
* is the fastest, 7 the slowest. An inverter detects RBL crossing its trip and raises RDONE.
* Replica equation (architecture, replica timing): split(code) = Vsw*C_RBL(code)/(K*C_col)
*   + Icell*t_res/C_col, C_RBL(code) = C_RBL0 + code*dC. With C_col about 25-30 fF, the least
* detector swing Vsw about 0.75 V (sf) and K=5, a step of 45 mV needs dC = 0.045*5*28/0.75,
* about 8.5 fF: one unit is an nfet_01v8 gate of W=1.0 L=1.0 in inversion (Cox about
* 8.5 fF/um2, tables/caps_*.csv).
.subckt rt_replica RWL TRIM2 TRIM1 TRIM0 PREB RDONE VDD VSS
* replica cells: access nfet as in rt_cell (W=0.42 L=1.5); the pull-down, its gate tied to VDD,
* holds the node at 0 like a cell storing 0; the BLB-side access device loads RWL like a cell
XRA0 RBL RWL RQ0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD0 RQ0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB0 VDD RWL RQB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRA1 RBL RWL RQ1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD1 RQ1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB1 VDD RWL RQB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRA2 RBL RWL RQ2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD2 RQ2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB2 VDD RWL RQB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRA3 RBL RWL RQ3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD3 RQ3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB3 VDD RWL RQB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRA4 RBL RWL RQ4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XRD4 RQ4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XRB4 VDD RWL RQB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
* load cells: only the access device on RBL, gate at VSS; its junction loads RBL as a cell's does
XLA0 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA1 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA2 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA3 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA4 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA5 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA6 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA7 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA8 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA9 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XLA10 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
* RBL wire: the same met1 line as a bitline, 16 cell heights of 0.3 fF (dropped once drawn)
CWRBL RBL VSS 4.8f
* precharge to VDD on PREB low, a PMOS as in rt_pre (DR5). Unlike a bitline, RBL falls the
* whole way (RWL stays high until the access ends) and carries up to about 80 fF at code 7, so
* it must come back from 0 V within 10 mV of VDD in about 1.5 ns at ss (architecture step 7):
* a time constant under 0.29 ns, an on-resistance under 3.6 kOhm. W=2.0 gives about 2.5 kOhm at
* ss (from the 100 uA that W=0.55 carries at ss, tables/gmid_pfet_01v8_ss.csv); W=0.55 left
* RBL 120 mV short at code 7 at tt (doc/failures.md). Its junction adds about 1.5 fF to C_RBL0.
XPRE RBL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trim switches: transmission gates, nfet and pfet W=0.42 for one unit and scaled with the
* load (0.84 for two, 1.68 for four), so that every bit's R*C is the same few tens of ps, small
* against the replica window (a minimum switch on four units made code 4 slower than code 3
* by 65 mV of split at tt: doc/failures.md); local inverters make the PMOS gate
* bit 0: 1 unit(s) of load
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN0 RBL TRIM0 CL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP0 RBL TB0 CL0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC0_0 VSS CL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1: 2 unit(s) of load
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN1 RBL TRIM1 CL1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTP1 RBL TB1 CL1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XC1_0 VSS CL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_1 VSS CL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2: 4 unit(s) of load
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTN2 RBL TRIM2 CL2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XTP2 RBL TB2 CL2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XC2_0 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_1 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_2 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_3 VSS CL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector: one inverter; its trip sets Vsw = VDD - V_trip (least at sf, DR5). Small input
* (pfet W=0.55, nfet W=0.42) so that it adds little to C_RBL0.
XDP RDONE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XDN RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rt_replica

* rt_cell: 6T bit cell of ratiotimed-sram, drawn under ordinary logic rules.
* Ports: BL BLB WL VDD VSS. Storage nodes Q (true, on the BL side) and QB.
*
* Sizing (tables/cell_read_ss.csv and tables/gmid_*.csv, made by `make tables`):
* - Access (pass-gate) nfet_01v8 W=0.42 L=1.5: the architecture (DR4) wants the bitline to slew
*   at most 1 mV/ps at ss. A minimum-length access reads about 80 uA at ss (cell_read_ss.csv,
*   lpg=0.15); lengthening to 1.5 um brings it to about 27 uA, 1.1 mV/ps into C_col of 25 fF.
*   The long access also makes the cell ratio (pull-down over access) large, so read SNM is
*   set by the pull-down and not by a wide pull-down.
* - Pull-down nfet_01v8 W=0.55 L=0.15: with the weak access the read-0 node sits near 0.1 V
*   at ss, far below the inverter trip (cell_read_ss.csv, v_q column).
* - Pull-up pfet_01v8_hvt W=0.42 L=1.0: weaker than the access at sf (hardest write) and low
*   leakage at ff 105 C (DR12). L=1.0 and not 0.5: the kit's hvt PMOS bin for W=0.42 with
*   L between 0.45 and 1.0 fails BSIM4's parameter check at ss (doc/failures.md).
* No wire loads here: the cell is drawn (layout/rt_cell.py), and every bench simulates its
* extraction, which carries its share of BL, BLB and WL (about 0.5, 0.5 and 1.7 fF a cell).
* Junctions: the Q/QB nodes are shared diffusion between pull-down, pull-up and access
* (0.29 um contacted stripe); the bitline contact is shared with the mirrored cell above, so
* each cell carries half of it (0.145 um of stripe).
.subckt rt_cell BL BLB WL VDD VSS
* access devices, long for a slow, trackable bitline slew (DR4)
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.061 as=0.122 pd=0.71 ps=1.42
* pull-downs: cell ratio with the long access sets read SNM
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
* pull-ups: hvt and long, weak for write at sf and for standby leakage (DR12)
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rt_cell

* The macro under test with its supply, output loads and trim code: the common part of the
* macro benches (pattern, ripple, trim, steps, energy, leakage). A bench drives the inputs clk cen
* wen a5..a0 d3..d0 and the trim code t2 t1 t0.
.include ../cells/rt_cell.spice
.include ../cells/rt_pre.spice
.include ../cells/rt_mux.spice
.include ../cells/rt_wdrv.spice
.include ../cells/rt_sa.spice
.include ../cells/rt_replica.spice
.include ../cells/rt_predec.spice
.include ../cells/rt_wldrv.spice
.include ../cells/rt_ctrl.spice
.include ../cells/rt_col.spice
.include ../levels/rt_macro.spice
XDUT clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 t2 t1 t0 vdd 0 rt_macro
* the specification's 20 fF on each Q
CQ3 q3 0 20f
CQ2 q2 0 20f
CQ1 q1 0 20f
CQ0 q0 0 20f

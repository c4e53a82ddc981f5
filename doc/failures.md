# Design failures

Each failure met while designing ratiotimed-sram: what failed, its cause, its fix. Newest last.

## The hvt PMOS bin W=0.42, L=0.45..1.0 does not load at ss
- **What failed:** the first bit cell, with pull-ups pfet_01v8_hvt W=0.42 L=0.5, stopped ngspice
  at ss with "Fatal error: detected during BSIM4v5.5.0 parameter checking" (Dsub and Pclm
  negative in the kit's phighvt_model.46).
- **Cause:** the kit's bin for that width and length range carries parameters that BSIM4 refuses
  at the ss corner; L=0.15, 0.25, 0.35 and 1.0 load (a sweep of L at ss, by hand).
- **Fix:** the cell's pull-ups are W=0.42 L=1.0 (weaker still, which suits write and leakage).
  The kit's own delay cells sky130_fd_sc_hd__dlygate4sd3_1 and clkdlybuf4s50 use that bin, so
  rt_ctrl does not use them.

## A minimum-length access device reads 80 uA at ss
- **What failed:** with the access at L=0.15 the cell read 80 uA at ss, 3 mV/ps into C_col, far
  over the architecture's 1 mV/ps (DR4); lengthening it to 0.5 um still gave 55 uA.
- **Cause:** the narrow (0.42 um) access device is barely length-limited; its current falls slowly
  with L (tables/cell_read_ss.csv).
- **Fix:** access L=1.5 um, 27 uA at ss. The cost is wordline load: about 5 fF a gate instead of
  the architecture's first estimate of 2 fF, which the wordline driver is sized for.

## The ACT set pulse was too narrow to set its latch
- **What failed:** in benches/ctrl.sp at tt, ACT never rose: the set pulse, CLK delayed by one
  dlymetal6s2s cell against two, was 20 ps wide and nor3_1 never rose; then, with a wider pulse,
  the NOR latch loaded by five gates flipped only on some edges.
- **Cause:** the kit's delay cells are 50-80 ps each at tt, and a latch whose output carries a
  large load needs the set input for longer than its own two gate delays.
- **Fix:** the set pulse comes from a toggle flop clocked with the input flops (it tracks their
  clock-to-Q) XNOR its copy four delay cells later; the latch is two nor2_1 and a buf_4 drives
  ACT's load.

## The write timer of six long-channel inverters was 2.7 ns
- **What failed:** benches/ctrl.sp at tt held ACTW high 2.75 ns in a write.
- **Cause:** each nfet W=0.42 L=1.0 stage is about 0.45 ns at tt, three times the estimate.
- **Fix:** two stages (ACTW high 0.8 ns at ss in the same bench).

## The pattern transient stopped with 'timestep too small'
- **What failed:** the first pattern run at tt stopped at 127.5 ns (a falling CLK edge, where the
  inputs change) with "Timestep too small", after 6.6 minutes.
- **Cause:** ngspice's default trapezoidal integration and sparse solver on the 3,000-device macro.
- **Fix:** `[spice] options = "klu method=gear"` in signoff/sram.toml. The same 128 ns ran to the
  end with gear (4 min 44 s with the sparse solver) and with KLU (2 min 39 s, trapezoidal).

# Design-review findings and the runs that show them

The findings DR1..DR15 of the design review of the architecture and DR16..DR22 of its review of
the first cut (the design-review record, each finding by number), the bench or run that shows
each one, and its status now. "Shown"
means the named run was made and its figure holds at the corners named; "pending" means it was
run and is not met yet, or not run yet, with the reason; "later issue" means the part that
shows it is not built yet. "CI run" is `.ci/run` on a clean clone of commit ad5e3cd (the last of
the issue on the replica, corners and the drawn column), whose figures the README's results
table gives at every corner; other runs are named where they are quoted (DR4, DR5 and DR9 name
the CI run of d4c7ca2, the last of the issue on the model, the trim state machine and the
datasheet).

| finding | what the design does | run that shows it | status |
|---|---|---|---|
| DR1 PMOS precharge, PMOS leg beside each NMOS mux leg | rt_pre, rt_mux, rt_sa's DL precharge and rt_replica's RBL precharge are PMOS to VDD; each mux leg is an NMOS with a PMOS beside it | standby (pass 1 of the pattern, held from the start, read back after 10 us with the clock stopped, every corner) and pattern, CI run | shown: pattern 128 bits and standby 64 of 64 bits at all five corners |
| DR2 SA's DL precharge on PREB, not SAE | rt_sa precharges and equalizes DL/DLB on PREB | trim prints trim.split_mv on DL as well as on BL, CI run | shown: DL split 190-292 mV at the five corners (BL 253-473 mV) |
| DR3 C_DL in the replica equation | C_col = Cbit + C_DL in rt_replica's sizing comment; the trim load sized on the drawn column | steps at every corner, CI run; col prints Cbit, C_DL and Cword on the extraction (rt_col's own sign-off, CI run) | least step 45.9-92.6 mV at the five corners (met); Cbit 15.0-16.0 and C_DL 22.2-23.9 fF extracted at the five corners against 5.1 and 10.0 on the schematic at tt; Cword 6.21-6.78 fF a cell, 99-108 fF a row, against the architecture's 64 fF (the wordline driver sized for 80 fF): shown |
| DR4 long access device; RWL skips gates matched to the detector and SAE path, t_res within 15 ps | rt_cell access W=0.42 L=1.5 (27.4 uA read at ss, tables/cell_read_ss.csv, make tables); ACTW's rise behind a stage-for-stage copy of the detector and SAE path | steps (every code's t_res and split) at five corners, CI run; the model bench at five corners, CI run of d4c7ca2 | pending: largest |t_res| 66 ps at tt, 191 at ss, 46 at ff, 87 at sf, 97 at fs; the model carries t_res in its equation and is compared with the column at t_res = 0: split_err_mv 7.97 / 5.20 / 18.57 / 55.06 / 7.45 at tt / ss / ff / sf / fs (pending at ff and sf) |
| DR5 RBL built and precharged like a bitline; dC sized at the least swing | rt_replica: 16 places, 32 replica devices, a binary trim load of MOS capacitors through transmission gates, PMOS precharge (W=2.0) | steps at five corners, CI run; the model at five corners takes each corner's trip from the detector's DC transfer (Vsw 0.80-1.14 V, the CI run of d4c7ca2) | dC sized at the least swing: least step 45.9 mV at fs (met); RBL's restore at ss is pending with DR17 |
| DR6 SAE held by a latch until the next access | rt_ctrl's SAE latch, reset when precharge turns back on | trim.sae_high_ns; pattern at ff, CI run | shown: SAE high 0.78-1.57 ns at the five corners (trim); pattern 128 bits at ff |
| DR7 write timer ends writes; SAE stays low in writes, Q holds | rt_ctrl's write timer (two long-channel inverters) | pattern at sf; pattern.q_hold_ok, CI run | shown: pattern 128 bits and q_hold_ok = 1 at sf and at every other corner |
| DR8 SEL off, WE off, precharge on after RWL's far end falls | rt_ctrl: PREB = ACT or RWLF; SEL, SELB, WE gated by PREB | pattern at sf, CI run | shown: pattern 128 bits at sf |
| DR9 trim bench: no split or access on fail; slowest of eight edges; TRIM only between accesses; planted fault | the trim search is the state machine rtl/rt_trim.sv, run by benches/trim.sp in Icarus Verilog under ngspice's d_cosim against the transistor macro (one input and one output vector; 10 ps bridges, 400 ps for the logic's clock-to-output); it prints first, code, sat, fail and, only when a code passes, the timed read's access and split (two reads that move every Q both ways, the slowest of eight edges); TRIM changes only in idle cycles, 2.5 periods after a code's last read; a planted replica fault, tests/faults/replica_rdone_at_rwl.patch (the control's RDONE wired to RWL) | trim at five corners and four fixed-seed mismatch samples at tt, and the [[fault]] replica_rdone_at_rwl (the search at tt on a patched copy), in the CI run of d4c7ca2; the state machine's own bench, fsm (26 cases, every first code, no passing code, start during a search, reset in the middle, both access times) and its planted fault fsm_trim_in_gap1 | shown: first = 0, code = 3, sat = 0, fail = 0 at five corners and in the four samples; with the replica fault the search ends in trim.fail = 1 and prints no split or access (faults PASS); fsm.failures 0 of 26 |
| DR10 access steps re-budgeted over the flops' clock-to-Q | rt_ctrl: a toggle flop clocked with the input flops sets ACT through a NAND latch; the stages after it cut (doc/failures.md) | trim.access_ns at five corners, CI run | shown: 2.666-3.977 ns (ss the slowest, 23 ps inside 4.0 ns); CLK to RWL 1.00 ns at tt |
| DR11 read energy re-budgeted by line | energy bench: one CLK period with the restore, all Q rising, code 3 | energy at tt, CI run | pending with DR19: 9.34 pJ against 3.0 (budget 2.2) |
| DR12 standby budget with periphery; hvt off PMOS in the WL drivers | rt_cell hvt pull-ups, rt_wldrv hvt PMOS | leakage at ff 105 C, CI run | pending (stretch row): 5.81 uA against 1.0 |
| DR13 ripple clock 4.6875 ns | benches/ripple.sp | ripple at every corner, CI run | shown: 128 bits at all five corners |
| DR14 transmission-gate trim switches | rt_replica: TG switches scaled with their load | steps, CI run | shown: every split rises with its code at every corner, least step 45.9 mV |
| DR15 address settled before ACT | ACT set only after the toggle flop, clocked with the address flops, has changed | pattern at ff, CI run | shown: pattern 128 bits at ff |
| DR16 the replica did not time the read | K = 32 replica devices on RBL, fixed load cut, trim load re-sized from the replica equation on the drawn column; a detector of four inverters; RWL built gate for gate like a wordline, ACTW's rise behind a copy of the detector and SAE path (re-built stage for stage in this issue's last part) | col on the extracted column (`signoff run signoff/rt_col.toml`); steps at five corners, CI run | least step 45.9-92.6 mV (met); split(0) 95-165 mV, split(7) 465-984 mV, t_res up to 46-191 ps: pending |
| DR17 the cycle did not close at ss | RBL's swing bounded (pull-downs on RDONEB), RBL and each trim load precharged by devices sized for their load, WL and RWL ended by SAE, write timer ended with RWL; the re-timed control ends the access and turns precharge back on sooner (PREB through a nand2_8) | steps and trim print every line's shortfall at each read's edge and RBL's least level | met at tt and ff (8.9 and 3.1 mV, steps); not met at ss (RBL 744 mV at the high codes, 179 mV in the timed read), sf (159) and fs (17): pending |
| DR18 a read depended on the access before it | SAE held until precharge turns back on, so the StrongARM's reset kick falls inside the precharge window; RBL restored before each edge | steps: dr18_mv, the split of one code after a read and after a write | shown: 2.5-4.6 mV at the five corners (CI run) |
| DR19 read energy 5.37 pJ | D flops clock-gated, the SAE reset pulse chain removed, wordlines ended by SAE; rt_macro takes each block group's supply through an ammeter | energy prints read_pj and its breakdown by block group | not met: 9.34 pJ at tt (CI run; control 2.74, row 1.41, slices 2.71, columns 0.15, read column 2.33); signoff/pending |
| DR20 benches started from an operating-point search | every macro bench starts from a supply ramp with uic (benches/ramp.inc), the pattern, ripple, standby and leakage benches with an initial condition on their sixteen words' cells that the ramp resolves (init_ok, 64 in every run); a power-up bench | power_up at every corner; the macro benches in CI | the first accesses after the ramp write and read right at every corner (power_up.bits_ok 12); during the ramp RWL (75-96 %) and SAE (31-101 %) still rise: below about 1.3 V at ss the control's nodes sit near half the supply, three attempts recorded, a power-on reset not built (power_up_lines, signoff/pending) |
| DR21 the pattern never wrote the inverse | the sixteen words start as the inverse of pass 1 (an initial condition that the supply ramp resolves, counted by init_ok before the first write), then pass 1 and its inverse are written, each read expecting a change; a planted write fault (tests/faults/wdrv_bit0_we_cut.patch: bit 0's write enable tied to VSS in rt_macro) | pattern; the [[fault]] wdrv_bit0_we_cut (wflip bench at tt) | the fault's command by hand on a patched copy: wflip.bits_ok 7, exit 1 (clean tree: 8, exit 0); a first patch that cut bit 3's driver in cells/rt_col.spice dropped pattern.bits_ok from 128 to 112 at tt (the benches helper's run) but no longer reaches the macro, which simulates the drawn column's extraction; pattern at every corner: README table |
| DR22 the write wordline was under three flip times | write timer counted from RWL's far end, two long-channel stages; the write's wordline rises with RWL (the copy of the detector path is bypassed in a write) | steps: wl_write_ns, flip_ps and write_ratio | shown: 3.31-7.46 at the five corners (fs the least: 1.80 ns against 544 ps), CI run |

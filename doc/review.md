# Design-review findings and the runs that show them

The findings DR1..DR15 of the design review of the architecture, DR16..DR22 of its review of the
first cut and DR23..DR28 of its review of the drawn column (the design-review record, each
finding by number), the bench or run that shows each one, and its status now. "Shown" means the
named run was made and its figure holds at the corners named; "pending" means it was run and is
not met yet, with the reason. "CI run" is `.ci/run` on a clean clone of commit e323976 (the
amplifier's four resets), whose figures the README's results table gives at every corner; other
runs are named where they are quoted.

| finding | what the design does | run that shows it | status |
|---|---|---|---|
| DR1 PMOS precharge, PMOS leg beside each NMOS mux leg | rt_pre, rt_mux, rt_sa's DL precharge and rt_replica's RBL precharge are PMOS to VDD; each mux leg is an NMOS with a PMOS beside it | standby (pass 1 of the pattern, held from the start, read back after 10 us with the clock stopped, every corner) and pattern, CI run | shown: pattern 128 bits and standby 64 of 64 bits at all five corners |
| DR2 SA's DL precharge on PREB, not SAE | rt_sa precharges and equalizes DL/DLB on PREB | trim prints trim.split_mv on DL as well as on BL, CI run | shown: DL split 164-254 mV at the five corners (BL 267-432 mV) |
| DR3 C_DL in the replica equation | C_col = Cbit + C_DL in rt_replica's sizing comment; the trim load sized on the drawn column | steps at every corner, CI run; col prints Cbit, C_DL and Cword on the extraction (rt_col's own sign-off, CI run) | least step 49.6-71.6 mV at the five corners (met); Cbit 15.0-16.0 and C_DL 21.5-23.1 fF extracted at the five corners against 5.1 and 10.0 on the schematic at tt; Cword 6.21-6.78 fF a cell, 99-108 fF a row, against the architecture's 64 fF (the wordline driver sized for 80 fF): shown |
| DR4 long access device; RWL skips gates matched to the detector and SAE path, t_res within 15 ps | rt_cell access W=0.42 L=1.5 (27.4 uA read at ss, tables/cell_read_ss.csv, make tables); RWL = NOR(RDONE, ACTN) through a wordline driver's stages from the control's ACT; ACTW's rise behind a stage-for-stage copy of the three-stage detector, loaded as RDONE is (rt_ctrl) | steps (every code's t_res and split) at five corners, CI run; the model bench at five corners, CI run | pending: largest |t_res| 109 / 106 / 63 / 86 / 169 ps at tt / ss / ff / sf / fs; the detector's delay follows RBL's slope (143-375 ps from the trip to RDONE over the codes, col); model split_err_mv 8.11 / 4.81 / 24.69 / 4.40 / 5.33 (pending at ff) |
| DR5 RBL built and precharged like a bitline; dC sized at the least swing | rt_replica: 8 places, 16 replica devices (pull-downs' gates at VDD), a binary load of MOS capacitors through lvt PMOS switches held at VDD by keepers, PMOS precharge (W=16) | steps at five corners, CI run; col on the extraction (rt_col's own sign-off, CI run) | dC sized at the least swing: least step 49.6 mV at fs (met); RBL's restore with DR17 |
| DR6 SAE held by a latch until the next access | rt_ctrl's SAE latch, reset when precharge turns back on | trim.sae_high_ns; pattern at ff, CI run | shown: SAE high 0.72-1.49 ns at the five corners (trim); pattern 128 bits at ff |
| DR7 write timer ends writes; SAE stays low in writes, Q holds | rt_ctrl's write timer (two long-channel inverters) | pattern at sf; pattern.q_hold_ok, CI run | shown: pattern 128 bits and q_hold_ok = 1 at sf and at every other corner |
| DR8 SEL off, WE off, precharge on after the far wordline falls | rt_ctrl: PREB = ACT or ACTWD (ACTW delayed by four inverters, past the far wordline's fall); SEL and SELB follow PREB (and fall at SAE, DR23), WE follows ACTW or ACTWD | pattern at sf, CI run; steps prints pre_after_wl_ns (WL15's fall to PREB's) | shown: pattern 128 bits at sf; PREB falls 0.24 / 0.32 / 0.16 / 0.29 / 0.32 ns after WL15 at tt / ss / ff / sf / fs |
| DR9 trim bench: no split or access on fail; slowest of eight edges; TRIM only between accesses; planted fault | the trim search is the state machine rtl/rt_trim.sv, run by benches/trim.sp in Icarus Verilog under ngspice's d_cosim against the transistor macro (one input and one output vector; 10 ps bridges, 400 ps for the logic's clock-to-output); it prints first, code, sat, fail and, only when a code passes, the timed read's access and split (two reads that move every Q both ways, the slowest of eight edges); TRIM changes only in idle cycles, 2.5 periods after a code's last read; a planted replica fault, tests/faults/replica_rdone_at_rwl.patch (the control's RDONE wired to RWL) | trim at five corners and four fixed-seed mismatch samples at tt, and the [[fault]] replica_rdone_at_rwl (the search at tt on a patched copy), in the CI run of d4c7ca2; the state machine's own bench, fsm (26 cases, every first code, no passing code, start during a search, reset in the middle, both access times) and its planted fault fsm_trim_in_gap1 | shown: first = 0, code = 3, sat = 0, fail = 0 at five corners and in the four samples; with the replica fault the search ends in trim.fail = 1 and prints no split or access (faults PASS); fsm.failures 0 of 26 |
| DR10 access steps re-budgeted over the flops' clock-to-Q | rt_ctrl: ACT set by a pulse two gates after the clock buffer, no longer behind a flop's clock-to-Q (DR28) | trim.access_ns at five corners, CI run; steps prints each step | shown: 1.852 / 2.649 / 1.297 / 2.275 / 2.456 ns at tt / ss / ff / sf / fs |
| DR11 read energy re-budgeted by line | energy bench: one CLK period with the restore, all Q rising, code 3; each line of the budget through its own ammeter (DR23) | energy at tt, CI run | pending with DR19: 6.22 pJ against 3.0 (budget 2.2) |
| DR12 standby budget with periphery; hvt off PMOS in the WL drivers | rt_cell hvt pull-ups, rt_wldrv hvt PMOS | leakage at ff 105 C, CI run | pending (stretch row): 6.49 uA against 1.0 |
| DR13 ripple clock 4.6875 ns | benches/ripple.sp | ripple at every corner, CI run | shown: 128 bits at all five corners |
| DR14 trim switches that pass the whole swing | rt_replica: lvt PMOS switches (RBL works between VDD and the trip, where a PMOS conducts; an NMOS beside it only added junction), each load held at VDD by a keeper while it is off (DR24) | steps, CI run | shown: every split rises with its code at every corner, least step 49.6 mV |
| DR15 address settled before the wordline opens | ACT now rises before the address flops settle; the wordline enable ACTW waits behind the copy of the detector (longer than the flops' clock-to-Q and the predecoder), and WE waits for ACTW, so no wrong row opens and no wrong column is written | pattern at ff and at every corner, CI run | shown: pattern 128 bits at all five corners |
| DR16 the replica did not time the read | K = 16 replica devices, PMOS-switched loads with keepers, a three-inverter detector skewed to trip early (lvt), RWL ended at the trip; ACTW's rise behind a copy of the detector | col on the extracted column (rt_col's own sign-off); steps and trim at five corners, CI run | the trim trims: trim.first = 0 and code 3 at every corner; least step 49.6 mV (met); split(0) 183 / 166 / 198 / 200 / 124 mV, split(7) 751 / 714 / 771 / 807 / 529 mV, t_res as DR4: pending |
| DR17 the cycle did not close at ss | RWL ended at RBL's trip; RBL's precharge 16 um; precharge back on four inverter delays after the wordline enable falls | steps and trim print every line's shortfall at each read's edge and RBL's least level | met in the timed read at every corner (0.01 / 1.59 / 0.006 / 0.074 / 0.063 mV, trim, CI run; 101.5 mV at ss in the first cut); steps 10.50 / 9.48 / 4.55 / 5.00 / 12.65 mV at tt / ss / ff / sf / fs: over 10 at tt and fs after a trim code change 0.5 ns before the edge, pending |
| DR18 a read depended on the access before it | SAE held until precharge turns back on, so the StrongARM's reset kick falls inside the precharge window; the amplifier's ON, OP, X1 and X2 reset to VDD, so its state after a read equals that after a write; RBL restored before each edge | steps: dr18_mv, the split of one code after a read and after a write | shown: 2.01 / 1.19 / 1.26 / 2.24 / 5.79 mV at tt / ss / ff / sf / fs (CI run) |
| DR19 read energy 5.37 pJ | D flops clock-gated, SAE reset pulse removed, wordlines ended at the SAE set; rt_macro takes each line of the energy budget through an ammeter (DR23) | energy prints read_pj and each line | not met: 6.22 pJ at tt (CI run; amplifiers, Q and SAE 2.40, replica 0.76, RWL 0.49, decode and wordlines 0.64, columns 0.71, clock, flops and latches 0.61, PREB and SEL 0.61); signoff/pending |
| DR20 benches started from an operating-point search | every macro bench starts from a supply ramp with uic (benches/ramp.inc), the pattern, ripple, standby and leakage benches with an initial condition on their sixteen words' cells that the ramp resolves (init_ok, 64 in every run); a power-up bench | power_up at every corner; the macro benches in CI | the first accesses after the ramp write and read right at every corner (power_up.bits_ok 12); during the ramp SAE still reaches 29-37 % of VDD at the five corners (CI run; 75-101 % before the start latch): below about 1.3 V at ss the control's nodes sit near half the supply, three attempts recorded, a power-on reset not built (power_up_lines, signoff/pending) |
| DR21 the pattern never wrote the inverse | the sixteen words start as the inverse of pass 1 (an initial condition that the supply ramp resolves, counted by init_ok before the first write), then pass 1 and its inverse are written, each read expecting a change; a planted write fault (tests/faults/wdrv_bit0_we_cut.patch: bit 0's write enable tied to VSS in rt_macro) | pattern; the [[fault]] wdrv_bit0_we_cut (wflip bench at tt) | the fault's command by hand on a patched copy: wflip.bits_ok 7, exit 1 (clean tree: 8, exit 0); a first patch that cut bit 3's driver in cells/rt_col.spice dropped pattern.bits_ok from 128 to 112 at tt (the benches helper's run) but no longer reaches the macro, which simulates the drawn column's extraction; pattern at every corner: README table |
| DR22 the write wordline was under three flip times | write timer counted from the wordline enable ACTW (in a write only), two long-channel stages | steps: wl_write_ns, flip_ps and write_ratio | shown: 3.93 / 5.90 / 4.53 / 6.68 / 3.06 at tt / ss / ff / sf / fs, CI run |
| DR23 the amplifiers and SAE took 3.55 of 9.34 pJ | DL/DLB cut off from the bitlines at SAE (SEL falls three gates after it); rt_sa re-sized (one tail on SAE, no SAE delay; pair 4/0.3 in two fingers, cross-quad with dummies) and re-drawn in four rows; SAE driven by the SAE latch's own nand2_8 | energy's lines, CI run; offset (30 samples at tt, extracted) in the CI run and in rt_sa's own sign-off; sa_timing on the extraction (`signoff sim signoff/sram.toml sa_timing --corner tt,ss,ff,sf,fs`) | offset sigma 7.22 mV (7.23 in rt_sa's own sign-off; budget 12, limit 15: met); SAE to Q 0.381 / 0.581 / 0.270 / 0.502 / 0.497 ns at tt / ss / ff / sf / fs in steps (0.5 budget at ss: pending, access_steps); the line 2.40 pJ against 0.45 (pending with DR19) |
| DR24 the trim loads swung below ground and their switches set split(0) | K = 16, lvt PMOS switches (4, 8, 12 um) with keepers, no switched precharge devices on the loads; bit 2's units longer | col on the extraction (rt_col's own sign-off, CI run); steps, CI run | the loads stop near |Vtp| (never below ground); C_RBL0 48.0-49.5 fF (budget 35; 142 fF at fs, where the off switches leak against the probe), dC 44.5-60.1 fF, Vsw 0.58-0.92 V on the extraction (col, CI run); split(0) and split(7) pending |
| DR25 RWL carried 1.7 wordlines and set the timing | RWL carries 16 replica gates and a row's wire; its driver a wordline driver; the detector skewed to trip early; ACTW behind a copy of it | steps (rise and t_res), col (RWL and WL15 10-90 % rise times) | RWL rises within 8 % of WL15 (col: 159 / 166 ps at tt, 242 / 262 at ss); t_res pending (DR4) |
| DR26 RBL's swing was not bounded | RWL = NOR(RDONE, ACTN): RWL ends at RBL's trip; RBL's precharge 16 um | steps: rbl_min_v; trim's timed read at every corner | RBL still reaches -0.60 / -0.56 / -0.63 / -0.55 / -0.50 V at tt / ss / ff / sf / fs (RWL falls 0.35-0.5 ns after the trip, about 11 mV/ps at code 0): the 150 mV bound is not met; the timed read closes within 10 mV at every corner |
| DR27 the wordline stayed high 0.5 ns after SAE | ACTW = AND3(CSD, SSETB, ACT): the wordlines end at the SAE set; SEL and SELB off at SAE | steps: blb15_min3_v (BLB15's least level at code 3); energy's columns line | not shown: BLB15's least level at code 3 is 0.60 / 0.43 / 0.56 / 0.33 / 0.74 V at tt / ss / ff / sf / fs, lower than before (0.742 V at tt): the wordline still falls about 0.3 ns after SAE (six gates from SSETB), and once SEL is off the bitline, without its data line, falls about twice as fast; the columns' line 0.71 pJ against 0.35 (0.76 before): pending with DR19 |
| DR28 the access at ss had 23 ps of margin | ACT two gates after the clock buffer; RWL four gates after ACT; SAE the latch's own gate; the project row access_budget (steps.access3_ns <= 3.4 ns) | steps at five corners (each step printed), CI run | access_budget met: 1.878 / 2.681 / 1.329 / 2.305 / 2.433 ns at tt / ss / ff / sf / fs; CLK to RWL 0.556 / 0.849 / 0.434 / 0.763 / 0.671 ns (1.1 at ss: met), CLK to the far wordline 0.995 / 1.522 / 0.753 / 1.332 / 1.238 (1.6: met); the trip to SAE 0.549 / 0.779 / 0.382 / 0.655 / 0.736 ns (0.45 at ss: not met) and SAE to Q (above): pending as access_steps |
| amplifier reset (after DR23) | ON, OP, X1, X2 reset by 1.0/0.15 pfets on SAE low | altread at ss, code 3, 4 fixed seeds, CI run | shown: 28 of 28 bits; ON - OP at most 1.8 mV at SAE's rise |

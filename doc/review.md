# Design-review findings and the runs that show them

The findings DR1..DR15 of the design review of the architecture and DR16..DR22 of its review of
the first cut (the design-review record, each finding by number), the bench or run that shows
each one, and its status now. "Shown"
means the named run was made and its figure holds at the corners named; "pending" means it was
run and is not met yet, or not run yet, with the reason; "later issue" means the part that
shows it is not built yet. The rows DR1..DR15 below quote the sign-off run `make test` on a clean clone of
commit 4779e22 (the first cut), called "the first CI run"; the rows DR16..DR22 quote the runs of
this issue that they name, and the README's results table the latest CI run at every corner.
The first cut's statuses of DR1..DR15 have not all been re-shown on the re-timed macro: the
README's table says which rows hold now.

| finding | what the design does | run that shows it | status |
|---|---|---|---|
| DR1 PMOS precharge, PMOS leg beside each NMOS mux leg | rt_pre, rt_mux, rt_sa's DL precharge and rt_replica's RBL precharge are PMOS to VDD; each mux leg is an NMOS with a PMOS beside it | standby (standby.bits_ok after 10 us with the clock stopped, every corner) and pattern, CI run | shown: 64 of 64 bits back after 10 us and pattern 128 bits at all five corners |
| DR2 SA's DL precharge on PREB, not SAE | rt_sa precharges and equalizes DL/DLB on PREB | trim prints trim.split_mv on DL as well as on BL, CI run | shown: DL split 360-620 mV at the five corners (BL 420-987 mV) |
| DR3 C_DL in the replica equation | C_col = Cbit + C_DL in rt_replica's sizing comment | steps at every corner; Cbit and C_DL against extraction | pending: least step 8.1-24.0 mV at the five corners (row trim_step, signoff/pending); extraction waits on the drawn column (later issue) |
| DR4 long access device; RWL skips gates matched to the detector and SAE path, t_res within 15 ps | rt_cell access W=0.42 L=1.5 (27.4 uA read at ss, tables/cell_read_ss.csv, make tables) | steps (every code's split); model bench at five corners | pending: t_res is far above 15 ps (split at code 0 is 281-657 mV against the planned 60-80 mV); a matched wordline path was tried and taken out (doc/failures.md); model bench in a later issue |
| DR5 RBL built and precharged like a bitline; dC sized at the least swing | rt_replica: 16 places, 5 replica cells, 11 load devices, PMOS precharge (W=2.0 so RBL is back at VDD before each access) | steps and model at five corners | pending with DR3 and DR4; the least step is at sf in the first CI run (8.1 mV), where the split passes 1 V; model in a later issue |
| DR6 SAE held by a latch until the next access | rt_ctrl's SAE latch, reset at the next CLK rise | trim.sae_high_ns; pattern at ff, CI run | shown: SAE high 2.66-3.91 ns after the read at the five corners; pattern 128 bits at ff |
| DR7 write timer ends writes; SAE stays low in writes, Q holds | rt_ctrl's write timer (two long-channel inverters) | pattern at sf; pattern.q_hold_ok, CI run | shown: pattern 128 bits and q_hold_ok = 1 at sf and at every other corner |
| DR8 SEL off, WE off, precharge on after RWL's far end falls | rt_ctrl: PREB = ACT or RWLF; SEL, SELB, WE gated by PREB | pattern at sf, CI run | shown: pattern 128 bits at sf |
| DR9 trim bench: no split or access on fail; slowest of eight edges; TRIM only between accesses; planted fault | benches/trim.sp prints first, code, sat, fail and, only when a code passes, access and split; TRIM now changes 0.9 of a period after the edge, once the access has ended | trim at five corners, CI run; planted replica fault with the state machine; one fixed-seed mismatch run of the trim bench | bench shown at five corners (first = 0, code = 3, sat = 0, fail = 0); the planted fault comes with the state machine (later issue); the mismatch run is not run yet (signoff/pending) |
| DR10 access steps re-budgeted over the flops' clock-to-Q | rt_ctrl's ACT set by a toggle flop clocked with the input flops | trim.access_ns at ss, CI run | shown: 3.587 ns at ss (limit 4.0); CLK to ACT is over its own 1.1 ns budget at ss (about 1.9 ns in the ctrl bench, `signoff sim signoff/sram.toml ctrl --corner ss`, first cut), paid for by the later steps |
| DR11 read energy re-budgeted by line | energy bench: one CLK period with the restore, all Q rising, code 3 | energy at tt, CI run | pending: 5.37 pJ against 3.0 (budget 2.2); no attempt yet (signoff/pending) |
| DR12 standby budget with periphery; hvt off PMOS in the WL drivers | rt_cell hvt pull-ups, rt_wldrv hvt PMOS | leakage at ff 105 C, CI run | pending (stretch row): 2.53 uA against 1.0 |
| DR13 ripple clock 4.6875 ns | benches/ripple.sp | ripple at every corner, CI run | shown: 128 bits at all five corners |
| DR14 transmission-gate trim switches | rt_replica: TG switches scaled with their load | steps | shown in part: every split rises with its code at every corner in the first CI run; the step size itself is pending (DR3) |
| DR15 address settled before ACT | ACT set only after the toggle flop, clocked with the address flops, has changed | pattern at ff, CI run | shown: pattern 128 bits at ff |
| DR16 the replica did not time the read | K = 32 replica devices on RBL, fixed load cut, trim load re-sized from the replica equation on the drawn column; a detector of four inverters; RWL built gate for gate like a wordline, ACTW's rise behind a copy of the detector and SAE path | col on the extracted column (`signoff run signoff/rt_col.toml`, C_RBL0, dC, Vsw and every code's split at the trip); steps on the macro (split, t_res) at every corner | col on the extraction: least step 47.8-82.3 mV at the five corners (limit 35, budget 45); split(0) 91-163 mV and split(7) 480-905 mV against the review's 20-80 and 600 mV; t_res and the macro's steps: README table and signoff/pending |
| DR17 the cycle did not close at ss | RBL's swing bounded (pull-downs on RDONEB), RBL and each trim load precharged by devices sized for their load, WL and RWL ended by SAE, write timer ended with RWL | steps and trim print every line's shortfall at each read's edge and RBL's least level | at tt every line within 5.2 mV of VDD (steps at tt, schematic column); at ss the access does not fit the cycle (README table, signoff/pending) |
| DR18 a read depended on the access before it | SAE held until precharge turns back on, so the StrongARM's reset kick falls inside the precharge window; RBL restored before each edge | steps: dr18_mv, the split of one code after a read and after a write | 14-16 mV at tt on the schematic column before RBL's restore was fixed; the latest figures in the README table |
| DR19 read energy 5.37 pJ | D flops clock-gated, the SAE reset pulse chain removed, wordlines ended by SAE; rt_macro takes each block group's supply through an ammeter | energy prints read_pj and its breakdown by block group | not met: 6.17-7.04 pJ at tt in this issue's runs (the trim load sized for the drawn column is the largest new term); signoff/pending |
| DR20 benches started from an operating-point search | every macro bench starts from a supply ramp with uic (benches/ramp.inc); a power-up bench | power_up at every corner; the macro benches in CI | the macro benches start from the ramp; during the ramp RWL and SAE still rise (power_up_lines, signoff/pending) |
| DR21 the pattern never wrote the inverse | the pattern writes the inverse of pass 1 first, then pass 1 and its inverse, each read expecting a change; a planted write fault (tests/faults/wdrv_bit0_we_cut.patch: bit 0's write enable tied to VSS in rt_macro) | pattern; the [[fault]] wdrv_bit0_we_cut (wflip bench at tt) | the fault's command by hand on a patched copy: wflip.bits_ok 7, exit 1 (clean tree: 8, exit 0); a first patch that cut bit 3's driver in cells/rt_col.spice dropped pattern.bits_ok from 128 to 112 at tt (the benches helper's run) but no longer reaches the macro, which simulates the drawn column's extraction; pattern at every corner: README table |
| DR22 the write wordline was under three flip times | write timer counted from RWL's far end, two long-channel stages | steps: wl_write_ns, flip_ps and write_ratio | 5.0 at tt (1.6 ns against 322 ps, steps at tt); every corner in the README table |

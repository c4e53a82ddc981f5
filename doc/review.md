# Design-review findings and the runs that show them

The findings DR1..DR15 of the design review of the architecture (the design-review record,
each finding by number), the bench or run that shows each one, and its status now. "Shown"
means the named run was made and its figure holds at the corners named; "pending" means it was
run and is not met yet, or not run yet, with the reason; "later issue" means the part that
shows it is not built yet. Every figure is from the sign-off run `make test` (`signoff run
signoff/sram.toml`) on a clean clone of commit 4779e22, called "the CI run" below, unless
another run is named; the README's table holds the same figures at every corner.

| finding | what the design does | run that shows it | status |
|---|---|---|---|
| DR1 PMOS precharge, PMOS leg beside each NMOS mux leg | rt_pre, rt_mux, rt_sa's DL precharge and rt_replica's RBL precharge are PMOS to VDD; each mux leg is an NMOS with a PMOS beside it | standby (standby.bits_ok after 10 us with the clock stopped, every corner) and pattern, CI run | shown: 64 of 64 bits back after 10 us and pattern 128 bits at all five corners |
| DR2 SA's DL precharge on PREB, not SAE | rt_sa precharges and equalizes DL/DLB on PREB | trim prints trim.split_mv on DL as well as on BL, CI run | shown: DL split 360-620 mV at the five corners (BL 420-987 mV) |
| DR3 C_DL in the replica equation | C_col = Cbit + C_DL in rt_replica's sizing comment | steps at every corner; Cbit and C_DL against extraction | pending: least step 8.1-24.0 mV at the five corners (row trim_step, signoff/pending); extraction waits on the drawn column (later issue) |
| DR4 long access device; RWL skips gates matched to the detector and SAE path, t_res within 15 ps | rt_cell access W=0.42 L=1.5 (27.4 uA read at ss, tables/cell_read_ss.csv, make tables) | steps (every code's split); model bench at five corners | pending: t_res is far above 15 ps (split at code 0 is 281-657 mV against the planned 60-80 mV); a matched wordline path was tried and taken out (doc/failures.md); model bench in a later issue |
| DR5 RBL built and precharged like a bitline; dC sized at the least swing | rt_replica: 16 places, 5 replica cells, 11 load devices, PMOS precharge (W=2.0 so RBL is back at VDD before each access) | steps and model at five corners | pending with DR3 and DR4; the least step is at sf in the CI run (8.1 mV), where the split passes 1 V; model in a later issue |
| DR6 SAE held by a latch until the next access | rt_ctrl's SAE latch, reset at the next CLK rise | trim.sae_high_ns; pattern at ff, CI run | shown: SAE high 2.66-3.91 ns after the read at the five corners; pattern 128 bits at ff |
| DR7 write timer ends writes; SAE stays low in writes, Q holds | rt_ctrl's write timer (two long-channel inverters) | pattern at sf; pattern.q_hold_ok, CI run | shown: pattern 128 bits and q_hold_ok = 1 at sf and at every other corner |
| DR8 SEL off, WE off, precharge on after RWL's far end falls | rt_ctrl: PREB = ACT or RWLF; SEL, SELB, WE gated by PREB | pattern at sf, CI run | shown: pattern 128 bits at sf |
| DR9 trim bench: no split or access on fail; slowest of eight edges; TRIM only between accesses; planted fault | benches/trim.sp prints first, code, sat, fail and, only when a code passes, access and split; TRIM now changes 0.9 of a period after the edge, once the access has ended | trim at five corners, CI run; planted replica fault with the state machine; one fixed-seed mismatch run of the trim bench | bench shown at five corners (first = 0, code = 3, sat = 0, fail = 0); the planted fault comes with the state machine (later issue); the mismatch run is not run yet (signoff/pending) |
| DR10 access steps re-budgeted over the flops' clock-to-Q | rt_ctrl's ACT set by a toggle flop clocked with the input flops | trim.access_ns at ss, CI run | shown: 3.587 ns at ss (limit 4.0); CLK to ACT is over its own 1.1 ns budget at ss (about 1.9 ns in the ctrl bench, `signoff sim signoff/sram.toml ctrl --corner ss`, first cut), paid for by the later steps |
| DR11 read energy re-budgeted by line | energy bench: one CLK period with the restore, all Q rising, code 3 | energy at tt, CI run | pending: 5.37 pJ against 3.0 (budget 2.2); no attempt yet (signoff/pending) |
| DR12 standby budget with periphery; hvt off PMOS in the WL drivers | rt_cell hvt pull-ups, rt_wldrv hvt PMOS | leakage at ff 105 C, CI run | pending (stretch row): 2.53 uA against 1.0 |
| DR13 ripple clock 4.6875 ns | benches/ripple.sp | ripple at every corner, CI run | shown: 128 bits at all five corners |
| DR14 transmission-gate trim switches | rt_replica: TG switches scaled with their load | steps | shown in part: every split rises with its code at every corner in the CI run; the step size itself is pending (DR3) |
| DR15 address settled before ACT | ACT set only after the toggle flop, clocked with the address flops, has changed | pattern at ff, CI run | shown: pattern 128 bits at ff |

# Design-review findings and the runs that show them

The findings DR1..DR15 of the design review of the architecture (the design-review record,
each finding by number), the bench or run that shows each one fixed, and its status now.
"shown" means the named run was made and its figure holds at the corners named; a figure
names its run. Runs are `signoff sim signoff/sram.toml BENCH --corner C` unless said, and the
whole sign-off is `make test` (`signoff run signoff/sram.toml`).

| finding | what the plan changed | bench or run that shows it | status |
|---|---|---|---|
| DR1 PMOS precharge and a PMOS leg beside each NMOS mux leg | rt_pre, rt_mux, rt_sa's DL precharge, rt_replica's RBL precharge: all PMOS to VDD | standby (standby.bits_ok after 10 us stopped, every corner) and pattern | pattern shown at tt (bits_ok = 128, pattern tt); standby: see the README's table; other corners: signoff run (signoff/pending lists misses) |
| DR2 SA's DL precharge on PREB, not SAE | rt_sa precharges DL/DLB on PREB | trim prints split_mv on DL as well as on BL | see the README's table (trim tt) |
| DR3 C_DL in the replica equation | C_col = Cbit + C_DL in rt_replica's sizing comment | steps at every corner; C_DL and Cbit against extraction | steps run at tt (min_step_mv in the README's table); extraction is due in a later issue (rt_col not drawn yet) |
| DR4 long access device; RWL skips gates matched to the detector and SAE path | rt_cell access L=1.5 (27 uA at ss, tables/cell_read_ss.csv); rt_ctrl's wordline path four stages behind RWL | steps (every code's split), model bench at five corners | pending: t_res is not yet within 15 ps (split at code 0 is hundreds of mV at tt, steps tt); the model bench is due in a later issue |
| DR5 RBL precharged like a BL; dC sized at the least swing | rt_replica | steps and model at five corners | steps run by signoff run at every corner; model due later |
| DR6 SAE held by a latch until the next access | rt_ctrl's SAE latch, reset by CLKPB | trim prints sae_high_ns; pattern at ff | see the README's table; pattern at ff by signoff run |
| DR7 write timer ends writes; SAE stays low in writes | rt_ctrl's write timer | pattern at sf; pattern.q_hold_ok | q_hold_ok = 1 at tt (pattern tt); sf by signoff run |
| DR8 SEL off, WE off and precharge on after RWL's far end falls | rt_ctrl's PREB = ACT or RWLF | pattern at sf | by signoff run (signoff/pending lists misses) |
| DR9 trim bench reports no split or access on fail; eight edges; planted fault | trim.sp prints first, code, sat, fail, and nothing more on fail | trim; planted replica fault with the FSM | trim bench built; the planted fault comes with the FSM in a later issue (pending) |
| DR10 access steps re-budgeted over the flop's clock-to-Q | rt_ctrl's SET pulse from a toggle flop | trim.access_ns at ss | by signoff run (README table, signoff/pending) |
| DR11 read energy re-budgeted by line | energy bench integrates one CLK period with the restore, all Q rising | energy | pending: over the limit (README table) |
| DR12 standby budget with periphery; hvt off PMOS in the WL drivers | rt_cell hvt pull-ups; rt_wldrv hvt PMOS | leakage at ff 105 C | by signoff run (README table) |
| DR13 ripple clock 4.6875 ns | ripple.sp | ripple | by signoff run at every corner |
| DR14 transmission-gate trim switches | rt_replica | steps | steps tt: splits rise with every code once the switches were scaled with their load (doc/failures.md) |
| DR15 address settled before ACT | rt_ctrl: ACT is set only after a toggle flop, clocked with the address flops, has changed | pattern at ff | by signoff run |

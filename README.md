# ratiotimed-sram

A 64-word x 4-bit SRAM hard macro on the SKY130 1.8 V devices, designed at transistor level for the
scratchpad of a small processor: one port, synchronous, 1.62-1.98 V, -40 to 105 C, a 5 ns cycle.
Its sense timing comes from a replica bitline whose load is set by a 3-bit production trim code,
so that sense enable fires when the selected bitline has split far enough at every corner. It
is built from 6T cells under logic rules, a row decoder of two 2-to-4 predecoders and NOR
wordline drivers, PMOS precharge, a 4:1 column mux (NMOS legs with a PMOS beside each for reads),
write drivers, StrongARM sense amplifiers and the replica bitline, all hand-written SPICE
subcircuits in `cells/`, one block a file, sized from the tables in `tables/`.

The read column is drawn (`layout/`, gdstk): the bit cell, the sense amplifier and the column
around them (sixteen cells, precharge, bit 3's mux slice, write driver, sense amplifier and the
replica column beside column 15). Each drawn block is signed off on its own extraction (DRC in
KLayout and Magic, LVS, the capacitance extraction and its own row), and every macro bench
simulates the extractions of the three with the rest of the macro as schematics. The replica
is sized from its equation (16 replica devices, a three-inverter detector skewed to trip early,
PMOS-switched loads held by keepers). The read path is dimensioned against the architecture's
access and energy budgets (design review DR23-DR28): a clock pulse sets the access two gates
after the clock buffer; RWL, a wordline driver's copy, rises from it and ends at the replica's
trip; the wordlines rise behind a copy of the detector and end at the sense enable's set, and
the column select falls with sense enable, so the amplifier decides on data lines cut off from
the bitlines; the amplifier's outputs and both inner nodes are reset to VDD between decisions,
so each decision starts from the same state (the altread bench reads two complementary words
back to back at ss with four mismatch seeds); every line of the energy budget has its own
supply pins and ammeter. What is not met or not built yet is on
`signoff/pending`, with its figure and reason: above all the read energy (6 pJ against 3), the
review's targets for the replica (split at codes 0 and 7, t_res), the restore after a trim code
change, SAE during a supply ramp, the model's agreement at ff, and three of the access steps'
budgets.

Around the macro: the trim search is a synthesisable SystemVerilog state machine
(`rtl/rt_trim.sv`) with its own bench (Icarus Verilog against a behavioural macro) and its
OpenROAD flow on sky130_fd_sc_hd; the trim bench runs it in the loop with the transistor macro
(ngspice's d_cosim), and a planted replica fault must make that search fail. The Python model
(`model/`) builds the replica equation from short simulations of the extracted column and gives
the read-failure probability. The datasheet (`doc/datasheet.md`, `make datasheet`) is generated
from a sign-off run.

![The drawn read column](doc/rt_col.png)

## Block diagram

```
 rt_trim (SystemVerilog, sky130_fd_sc_hd): start -> search -> CEN WEN A D TRIM to the macro; Q back
 A[5:2] -> flops -> rt_predec x2 -> rt_wldrv x16 -> WL[15:0] ---------------------------------+
 CLK CEN WEN -> rt_ctrl: ACT, PREB, SEL/SELB, WE, SAE latch -> RWL (a WL driver, ends at RDONE) +  |
 A[1:0] -'                                                                                 v  v
 D[3:0] -> rt_wdrv x4 -> DL/DLB <- rt_mux x4 (4:1 legs) <- 16 x rt_bitcol (rt_pre + 16 rt_cell)
                          |                                  rt_replica: RBL -> detector -> RDONE
                          '-> rt_sa x4 (StrongARM, latch, Q driver) -> Q[3:0]       <-- SAE
                                                             TRIM[2:0] -> rt_replica loads
```

Ports: CLK, CEN (active low), WEN (active low), A[5:0] (A[1:0] the column group, A[5:2] the
row), D[3:0], Q[3:0] (holds the last read; 20 fF each), TRIM[2:0] (0 fastest .. 7 slowest,
changed only in an idle cycle, CEN high, as the trim state machine does), VDD, VSS. Bit i lives
in columns 4i..4i+3.

| level | file | what it holds |
|---|---|---|
| blocks | `cells/rt_cell, rt_pre, rt_mux, rt_wdrv, rt_sa, rt_replica, rt_predec, rt_wldrv, rt_ctrl` | one subcircuit a file, the reason for each size beside the device |
| read column | `cells/rt_col.spice`, drawn by `layout/rt_col.py` | bit 3's column 15: 16 cells, its precharge, bit 3's mux slice, write driver, SA and the replica |
| layout | `layout/sky130.py, rt_cell.py, rt_sa.py, rt_col.py, plot.py` | the kit's layers and device helpers, the three drawn blocks (GDS under build/, never committed), the pictures in doc/ |
| sign-off | `signoff/sram.toml`, `rt_cell.toml`, `rt_sa.toml`, `rt_col.toml` | the macro's rows; each drawn block's own configuration of kind analog |
| levels | `levels/rt_bitcol, rt_slice, rt_rowdec, rt_macro` | the array, slices, row decoder and the whole macro |
| benches | `benches/*.sp` | plain ngspice decks, one for each row and figure of the specification, and the project's own (col, steps, altread, power_up, wflip) |
| faults | `tests/faults/*.patch` | deliberate test bugs that signoff applies to a copy: bit 0's write enable cut, the replica's RDONE wired to RWL, the state machine's TRIM moved inside an access |
| trim state machine | `rtl/rt_trim.sv`; `tests/fsm/` (its bench); `flow/` (OpenROAD flow); `benches/trim_host.sv` (its host in the trim bench) | the search of the specification; its bench against a behavioural macro; synthesis, placement and routing on sky130_fd_sc_hd at the slow and fast corners |
| model | `model/` (its README) | the replica equation with every term from a short simulation of the extracted column, offset, ripple, P_fail |
| datasheet | `scripts/datasheet.py`, `doc/datasheet.md`, `doc/ds_*.png` | generated from a sign-off run's figures and logs |

## Results

Every figure below is from one run unless another is named: `.ci/run` (which calls `make test`:
the three drawn blocks' own sign-off, then `signoff run signoff/sram.toml`) on a clean clone of
commit e323976 with ../shared beside it, on 2026-12-26, 8 cores; called "the CI run". Its
verdict was **SIGNOFF OPEN**: every check that failed is on `signoff/pending`, and the three
planted faults were caught (faults PASS). Not signed off: only SIGNOFF PASS is. The three drawn
blocks each ended in **SIGNOFF PASS** on their own configuration in the same run. The datasheet
(`doc/datasheet.md`) was generated from this run's folder (`make datasheet`).

Corners as the specification's: tt 1.80 V 25 C; ss 1.62 V -40 C; ff 1.98 V -40 C; sf 1.62 V
-40 C; fs 1.62 V 105 C (in this kit's models sf is fast NMOS, slow PMOS). The macro benches
simulate the extracted bit cell, sense amplifier and read column, the rest as schematics.

| figure | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| pattern.bits_ok (init_ok 64 at each) | >= 128 bits | 128 | 128 | 128 | 128 | 128 | met |
| ripple.bits_ok | >= 128 bits | 128 | 128 | 128 | 128 | 128 | met |
| trim.first / trim.code (the state machine in the loop; init_ok 16 at each) | - | 0 / 3 | 0 / 3 | 0 / 3 | 0 / 3 | 0 / 3 | - |
| trim.access_ns (at the code latched, 3 at every corner) | <= 4.0 ns | 1.852 | 2.649 | 1.297 | 2.275 | 2.456 | met |
| trim.split_mv BL / DL (at code 3) | >= 110 mV | 364 / 254 | 308 / 178 | 432 / 243 | 343 / 164 | 267 / 209 | met |
| trim.sae_high_ns (DR6) | - | 1.01 | 1.49 | 0.72 | 1.34 | 1.28 | - |
| trim.shortfall_mv (DR17, timed read) | <= 10 mV (project) | 0.01 | 1.59 | 0.006 | 0.074 | 0.063 | met |
| altread.bits_ok, 4 fixed mismatch seeds at ss, code 3 (sa_history) | >= 28 bits (project) | - | 28, 28, 28, 28 | - | - | - | met |
| altread.onop_mv, the same runs (sa_reset) | <= 10 mV (project) | - | 1.70, 1.74, 1.70, 1.80 | - | - | - | met |
| altread.reset_ns / window_ns, the same runs | - | - | 1.17-1.19 / 3.33-3.37 | - | - | - | - |
| steps.min_step_mv | >= 35 mV; >= 45 (review) | 71.61 | 65.48 | 70.74 | 67.47 | 49.64 | met |
| steps.split0_mv / split7_mv | <= 80 / <= 600 mV (review) | 183 / 751 | 166 / 714 | 198 / 771 | 200 / 807 | 124 / 529 | **not met** at tt, ss, ff, sf, fs (pending) |
| steps.tres_max_ps | <= 15 ps (review) | 109.4 | 105.8 | 63.3 | 86.4 | 169.2 | **not met** at tt, ss, ff, sf, fs (pending) |
| steps.shortfall_mv (DR17) | <= 10 mV (project) | 10.50 | 9.48 | 4.55 | 5.00 | 12.65 | **not met** at tt, fs (pending) |
| steps.rbl_min_v | - | -0.600 | -0.564 | -0.631 | -0.550 | -0.498 | - |
| steps.dr18_mv (DR18) | <= 10 mV (project) | 2.01 | 1.19 | 1.26 | 2.24 | 5.79 | met |
| steps.write_ratio (WL high over flip, DR22) | >= 3 (project) | 3.93 | 5.90 | 4.53 | 6.68 | 3.06 | met |
| steps.wl_write_ns / flip_ps | - | 1.27 / 322 | 1.83 / 310 | 0.86 / 190 | 1.63 / 243 | 1.67 / 544 | - |
| steps.vsw_v | - | 0.783 | 0.769 | 0.878 | 0.822 | 0.564 | - |
| steps.access3_ns (access_budget, DR28) | <= 3.4 ns (project) | 1.878 | 2.681 | 1.329 | 2.305 | 2.433 | met |
| steps.blb15_min3_v (BLB15's least level at code 3, DR27) | - | 0.60 | 0.43 | 0.56 | 0.33 | 0.74 | - |
| snm.snm_mv (extracted cell) | >= 140 mV | 499.6 | 446.8 | 527.5 | 397.8 | 485.0 | met |
| model.split_err_mv (extracted column) | <= 15 mV | 8.11 | 4.81 | 24.69 | 4.40 | 5.33 | **not met** at ff (pending); met at tt, ss, sf and fs only against a column read with t_res = 0, at RBL's trip; not shown at sense enable |
| model.pfail_ppm (stretch) | <= 1 ppm | 5e-166 | 2e-141 | 3e-245 | 4e-164 | 5e-79 | met |
| standby.bits_ok (10 us stopped, DR1) | >= 64 bits (project) | 64 | 64 | 64 | 64 | 64 | met |
| power_up.bits_ok | >= 12 (project) | 12 | 12 | 12 | 12 | 12 | met |
| power_up.lines_max_pct | <= 10 % (project) | 29.1 | 37.1 | 28.8 | 32.0 | 35.9 | **not met** at tt, ss, ff, sf, fs (pending) |

| figure | limit | value | status |
|---|---|---|---|
| offset.offset_mv, 30 fixed-seed samples at tt (extracted rt_sa; DL and DLB at VDD - 0.1 V, cut off at SAE's rise with 12 fF each as in the macro, one decision from rest; not an offset on inputs held by sources) | sigma <= 15 mV | sigma 7.22 mV | met |
| snm.snm_mv, 30 fixed-seed samples at tt (extracted rt_cell; the project's row) | >= 140 mV | least 424.6 mV | met |
| trim, 4 fixed-seed mismatch samples at tt (DR9), the state machine in the loop | split >= 110 mV, access <= 4.0 ns | trim.first = 0, 0, 0, 0 (code 3, 3, 3, 3); access 1.844-1.869 ns; split (BL, DL) 332-365, 224-249 mV | met |
| energy.read_pj at tt, code 3 | <= 3.0 pJ | 6.22 pJ (by line below) | **not met** (pending) |
| leakage.standby_ua at ff 105 C (stretch) | <= 1.0 uA | 6.49 uA after 10 us with the clock stopped: amplifiers 3.662, replica 2.776, RWL 0.001, decode 0.011, columns 0.016, clock and flops 0.015, PREB and SEL 0.009 | stretch, **not met** (attempts, doc/failures.md) |
| fsm.cases / fsm.failures (the state machine's own bench) | failures 0, cases >= 26 | 26 / 0 | met |
| flow: setup / hold slack, slow corner (ss_n40C_1v60) | >= 0 | 0.130 / 0.258 ns | met |
| flow: setup / hold slack, fast corner (ff_n40C_1v95) | >= 0 | 0.680 / 0.103 ns | met |
| flow: router DRC / KLayout DRC / unconstrained endpoints | 0 | 0 / 0 / 0 | met |
| flow: cells (with fill and taps) / logic cells / registers | - | 679 / 195 / 32 | - |
| planted faults: bit 0's write enable cut (wflip), RDONE wired to RWL (trim search at tt), TRIM in the gap's first cycle (fsm) | each caught | wflip.bits_ok below 8; trim.fail = 1 with no split or access printed; fsm.failures 26 | caught (faults PASS) |
| rt_cell alone (signoff/rt_cell.toml): DRC, LVS, extraction, read SNM | >= 140 mV | SNM 397.8 mV least (sf); 4.04 x 2.26 um pitch | SIGNOFF PASS |
| rt_sa alone (signoff/rt_sa.toml): DRC, LVS, extraction, offset | sigma <= 15 mV | sigma 7.23 mV over 30 samples (the offset bench's conditions above); 575.3 um2 | SIGNOFF PASS |
| rt_col alone (signoff/rt_col.toml): DRC, LVS, extraction, col.min_step_mv with ideal drivers | >= 35 mV | 46.3-71.6 mV at the five corners; 3139.2 um2 | SIGNOFF PASS |

Read energy by the lines of the architecture's energy budget (energy at tt, code 3, all Q rising,
the CI run; each line through its own ammeter in rt_macro, its supply pins split in rt_col and
drawn apart):

| line | pJ | budget | in the review of the drawn column |
|---|---|---|---|
| amplifiers, their Q and SAE (energy.sa_pj) | 2.40 | 0.45 | 3.55 |
| replica, its loads, detector and the copy of its path (energy.replica_pj) | 0.76 | 0.25 | 1.98 |
| RWL's path (energy.rwl_pj) | 0.49 | 0.25 | 0.86 |
| decode and wordlines (energy.dec_pj) | 0.64 | 0.45 | 0.82 |
| the sixteen columns, mux legs and write drivers (energy.cols_pj) | 0.71 | 0.35 | 0.76 |
| flops, clock, pulse and latches (energy.clk_pj) | 0.61 | 0.3 | 0.79 |
| PREB and SEL (energy.ps_pj) | 0.61 | 0.15 | 0.58 |
| read_pj | 6.22 | 2.2 (limit 3.0) | 9.34 |

(The last column: the review of the drawn column's copy of the energy bench with 27 ammeters,
design-review record DR23-DR27.) The four drawn amplifiers alone take about 1.90 pJ (0.474 pJ a
read each on the extraction at tt, 0.248 on the schematic: half of it their wire; `signoff sim
signoff/sram.toml sa_timing --corner tt [--schematic]` at commit 5f3d487) and the four Q 0.26.

The access steps at every corner, tt / ss / ff / sf / fs (steps, the CI run; the architecture's
budget at ss in brackets):

| step | ns | budget at ss |
|---|---|---|
| CLK to RWL | 0.556 / 0.849 / 0.434 / 0.763 / 0.671 | 1.1, met |
| CLK to the far wordline (WL15) | 0.995 / 1.522 / 0.753 / 1.332 / 1.238 | 1.6, met |
| RWL to RBL's trip, code 3 | 0.426 / 0.508 / 0.264 / 0.407 / 0.582 | 0.2-0.4, over at ss and fs |
| the trip to SAE (largest over the codes) | 0.549 / 0.779 / 0.382 / 0.655 / 0.736 | 0.45, not met (the detector 0.29-0.32 ns at ss, col) |
| SAE to Q (codes 3-7) | 0.381 / 0.581 / 0.270 / 0.502 / 0.497 | 0.5, not met at ss and sf |
| access at code 3 (access_budget) | 1.878 / 2.681 / 1.329 / 2.305 / 2.433 | 3.4, met |

SAE drives four amplifiers of 26 fF each drawn (sa_timing c_sae_ff at ss): their four resets'
gates made its edge slower than with two, and the trip to SAE and SAE to Q 38 and 50 ps longer
at ss. PREB falls 0.24 / 0.32 / 0.16 / 0.29 / 0.32 ns after WL15 (DR8), and BLB15's least level
in a read at code 3 is 0.60 / 0.43 / 0.56 / 0.33 / 0.74 V (DR27: the wordline still falls about
0.3 ns after SAE and the bitline falls faster without its data line once SEL is off).

The model at each corner (its terms, `make model`, the CI run): Vsw 0.751 / 0.724 / 0.850 /
0.776 / 0.542 V, C_RBL0 48.9 / 48.3 / 47.5 / 47.9 / 70.4 fF (fs: the off switches' leakage at
105 C against the probe current), dC 58.2 / 54.1 / 59.6 / 51.1 / 55.0 fF, C_col 36.3 / 34.9 /
36.3 / 33.7 / 37.3 fF, Icell 33.7 / 27.4 / 63.6 / 35.8 / 18.6 uA (tt / ss / ff / sf / fs), k =
16; the split at every code against the extracted column's own read with WL15 and RWL rising
together (t_res = 0), and the read-failure probability at code 3 from the split less the offset
and the cell and replica spreads (`model/README.md`). The offset it takes, 9.157 mV, is the
offset row of the amplifier before its X resets; the amplifier now gives 7.22 mV (the CI run's
offset row), so P_fail is computed against a larger offset than the amplifier's.

The drawn column (col in rt_col's own sign-off, the CI run): Cbit 15.0-16.1 fF, C_DL 21.5-23.1
fF, C_col 36.6-39.1 fF; C_RBL0 48.0-49.5 fF (142 fF at fs, leakage as above), dC 44.5-60.1 fF, Vsw
0.58-0.92 V; RWL and WL15 rise (10-90 %) in 159 / 166 ps at tt and 242 / 262 ps at ss, WL15 12-28
ps after RWL (both driven by copies of the wordline driver); one cell's share of a wordline
99-109 fF for a row of sixteen. The replica's supply draws 0.53-0.91 pJ a read at code 3 (col's
rep_pj, RBL from VDD to -0.5..-0.63 V).

The sense amplifier alone (sa_timing on its extraction, ideal drivers, 110 mV of split, at
commit 5f3d487, tt / ss / ff / sf / fs): SAE to Q 0.395 / 0.549 / 0.280 / 0.478 / 0.543 ns, 0.474
pJ a read at tt, SAE's load 25.6-26.3 fF. Its four resets bring ON, OP, X1 and X2 back to VDD
after a decision; the X nodes' rise lifts DL and DLB by 131-213 mV above VDD (dl_over_mv, most at
ff), common to both and back within 0.04 mV of VDD by the precharge's end (dl_rest_mv).

The trim bench now runs the state machine, `rtl/rt_trim.sv`, in Icarus Verilog under ngspice's
d_cosim against the transistor macro (one input vector, CLK and Q; one output vector; 10 ps
analog-to-digital bridges, 400 ps in d_cosim for the synthesised logic's clock-to-output): the
search's four words start as the inverse of the checkerboard (init_ok), a host reads one of them
and starts the search, and after it the host makes the timed read at the latched code. The
state machine's CEN, WEN, A and D change after CLK's rise (decoded from its state: a first
version registered them on the fall and missed the half cycle by 0.59 ns at the slow corner),
TRIM on the fall and only in idle cycles, 2.5 periods after a code's last read.

CI's time: the CI run took 60 min 45 s of wall clock on 8 cores and 310.6 CPU-minutes (user
18,441 s + sys 192 s, /usr/bin/time), against the budget of 200: **over it**. The CI run of
c3c3344 on this machine, earlier the same day, took 164.3 with the same benches but altread
(4 runs, 15 CPU-minutes of this run). The machine ran slower through this run: the same altread
run of the amplifier before its X resets took 161 s of CPU alone at 17:15 and 210 s alone at
19:55; the model bench counted 62-72 CPU-s of ngspice a corner against 47-57 in the run of
c3c3344 for the same work; and the steps bench at tt takes as long with the four resets as
without them (474 against 491 CPU-s, run side by side). At the earlier speed the run would be
about 175 CPU-minutes (an estimate: 164.3 and altread scaled by 1.7, not measured); on a 2-core
machine as slow as this one 310 CPU-minutes would be about 155 minutes of wall clock, over CI's
120. `.ci/run` on a clean clone of 66d44bc (comments, the Makefile's mc target and documents
after e323976), an hour later on the same machine, gave the same figures and verdict in 44 min
46 s and 230.7 CPU-minutes (user 13,678 s + sys 165 s): still over the budget.

## Use

Two commands set the project up and check it:

    make typ     # the main job: draws the blocks, then the pattern on the whole macro at tt
    make test    # what CI runs: make layout, then signoff run signoff/sram.toml, then signoff/pending

Other targets: `make gds` (draws rt_cell, rt_sa and rt_col into build/layout/), `make layout`
(each drawn block's own sign-off: `signoff run signoff/rt_cell.toml`, `rt_sa.toml`,
`rt_col.toml`, which run DRC in KLayout and Magic, LVS, the extraction and the block's own row,
and stop on SIGNOFF FAIL or ERROR), `make plots` (the pictures in doc/), `make tables` (gm/ID,
FO4, capacitance and cell read-current tables at the five corners, into `tables/`), `make
corners` (pattern and ripple at every corner), `make mc` (offset and SNM, 30 fixed-seed samples
at tt, the trim bench, 4 samples at tt, and altread, 4 samples at ss), `make trim CORNER=ss` (the trim search by the state
machine in the loop with the macro; prints the code it latched), `make model CORNER=tt` (the
model's terms and the split at every code at one corner), `make fsm` (the state machine's own
bench), `make flow` (its OpenROAD flow; slack, DRC and cell count) and `make datasheet` (after
`make test`: doc/datasheet.md and its plots from the run in build/signoff/sram; `RUN=` and
`RUN_NAME=` name another run folder and its description).

## Tools

The project needs `signoff`, this machine's sign-off command: every simulation goes through it
(`signoff sim signoff/sram.toml BENCH --corner C` for one bench at one corner, `signoff run` for
the whole sign-off), it supplies the kit's models for each corner, and it runs DRC, LVS and the
extraction of the drawn blocks (KLayout, Magic and netgen). It also needs ngspice (with its
XSPICE code models and Icarus Verilog's ivlng library for d_cosim), KLayout, Magic, netgen, the
SKY130 kit under `$PDK_ROOT`, Icarus Verilog (iverilog, vvp), Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, make, python3 with gdstk and numpy, and matplotlib for
`make datasheet`. `.ci/run` installs make, python3, gdstk and numpy, checks for the rest and
gives PDK_ROOT and FLOW_HOME this machine's places where the environment names none.

Only a last line of SIGNOFF PASS is signed off. Until every row is met and every part is built,
`make test` ends in SIGNOFF OPEN at best: all that failed is on `signoff/pending`, which CI
prints.

## Documents

- `doc/datasheet.md`: the datasheet, generated by `make datasheet` from the sign-off run it
  names: ports, timing of a read and a write, every row at the five corners, the trim
  procedure, the drawn blocks' area and the main curves.
- `doc/review.md`: each finding of the design review (DR1..DR28), the run that shows it and its
  status.
- `model/README.md`: the model's equations, its terms and where each comes from.
- `doc/failures.md`: each design failure met on the way, its cause and its fix.
- `doc/rt_col.png`, `doc/rt_cell.png`: the drawn read column and bit cell (`make plots`).
- `signoff/sram.limits.toml`: an equal copy of the locked limits of the specification.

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
is sized from its equation (32 replica devices, a bounded RBL swing, a four-inverter detector),
RWL is built gate for gate like a wordline and leads the other wordlines by a copy of the
detector and SAE path, and the benches start from a supply ramp and write the inverse of what
they read. The control was re-timed in this issue for 1.62 V (fewer stages from CLK to the
wordline, a faster end of the access), so that the access fits the 5 ns cycle at the slow
corners. What is not met or not built yet is on `signoff/pending`, with its figure and reason:
above all the review's targets for the replica (split at codes 0 and 7, t_res), the restore of
RBL before the next edge at ss, the read energy, RWL and SAE during a supply ramp, and the
model's agreement at ff and sf.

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
 CLK CEN WEN -> rt_ctrl: ACT, PREB, SEL/SELB, WE, SAE latch -> RWL (copy of the WL path) --+  |
 A[1:0] -'                                                                                 v  v
 D[3:0] -> rt_wdrv x4 -> DL/DLB <- rt_mux x4 (4:1 legs) <- 16 x rt_bitcol (rt_pre + 16 rt_cell)
                          |                                  rt_replica: RBL -> detector -> RDONE
                          '-> rt_sa x4 (StrongARM, latch, Q driver) -> Q[3:0]       <-- SAE
                                                             TRIM[2:0] -> rt_replica loads
```

Ports: CLK, CEN (active low), WEN (active low), A[5:0] (A[1:0] the column group, A[5:2] the
row), D[3:0], Q[3:0] (holds the last read; 20 fF each), TRIM[2:0] (0 fastest .. 7 slowest,
changed only between accesses), VDD, VSS. Bit i lives in columns 4i..4i+3.

| level | file | what it holds |
|---|---|---|
| blocks | `cells/rt_cell, rt_pre, rt_mux, rt_wdrv, rt_sa, rt_replica, rt_predec, rt_wldrv, rt_ctrl` | one subcircuit a file, the reason for each size beside the device |
| read column | `cells/rt_col.spice`, drawn by `layout/rt_col.py` | bit 3's column 15: 16 cells, its precharge, bit 3's mux slice, write driver, SA and the replica |
| layout | `layout/sky130.py, rt_cell.py, rt_sa.py, rt_col.py, plot.py` | the kit's layers and device helpers, the three drawn blocks (GDS under build/, never committed), the pictures in doc/ |
| sign-off | `signoff/sram.toml`, `rt_cell.toml`, `rt_sa.toml`, `rt_col.toml` | the macro's rows; each drawn block's own configuration of kind analog |
| levels | `levels/rt_bitcol, rt_slice, rt_rowdec, rt_macro` | the array, slices, row decoder and the whole macro |
| benches | `benches/*.sp` | plain ngspice decks, one for each row and figure of the specification, and the project's own (col, steps, power_up, wflip) |
| faults | `tests/faults/*.patch` | deliberate test bugs that signoff applies to a copy: bit 0's write enable cut, the replica's RDONE wired to RWL, the state machine's TRIM moved inside an access |
| trim state machine | `rtl/rt_trim.sv`; `tests/fsm/` (its bench); `flow/` (OpenROAD flow); `benches/trim_host.sv` (its host in the trim bench) | the search of the specification; its bench against a behavioural macro; synthesis, placement and routing on sky130_fd_sc_hd at the slow and fast corners |
| model | `model/` (its README) | the replica equation with every term from a short simulation of the extracted column, offset, ripple, P_fail |
| datasheet | `scripts/datasheet.py`, `doc/datasheet.md`, `doc/ds_*.png` | generated from a sign-off run's figures and logs |

## Results

Every figure below is from one run unless another is named: `.ci/run` (which calls `make test`:
the three drawn blocks' own sign-off, then `signoff run signoff/sram.toml`) on a clean clone of
commit d4c7ca2 with ../shared beside it, on 2026-12-26, 8 cores; called "the CI run". Its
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
| trim.access_ns | <= 4.0 ns | 2.625 | 3.878 | 1.867 | 3.370 | 3.350 | met |
| trim.split_mv BL / DL | >= 110 mV | 376 / 258 | 343 / 201 | 476 / 295 | 442 / 222 | 254 / 191 | met |
| trim.sae_high_ns (DR6) | - | 1.05 | 1.57 | 0.77 | 1.36 | 1.33 | - |
| trim.shortfall_mv (DR17, timed read) | <= 10 mV (project) | 0.013 | 101.5 | 0.001 | 3.76 | 0.382 | **not met** at ss (pending) |
| steps.min_step_mv | >= 35 mV; >= 45 (review) | 69.31 | 92.60 | 88.97 | 58.47 | 45.88 | met |
| steps.split0_mv / split7_mv | <= 80 / <= 600 mV (review) | 139 / 685 | 106 / 856 | 165 / 849 | 153 / 984 | 95 / 465 | **not met** (pending) |
| steps.tres_max_ps | <= 15 ps (review) | 66.4 | 190.9 | 46.5 | 86.6 | 97.3 | **not met** (pending) |
| steps.shortfall_mv (DR17) | <= 10 mV (project) | 8.93 | 743.7 | 3.13 | 158.5 | 16.9 | **not met** at ss, sf, fs (pending) |
| steps.rbl_min_v | - | -0.568 | -0.591 | -0.600 | -0.557 | -0.519 | - |
| steps.dr18_mv (DR18) | <= 10 mV (project) | 3.27 | 4.29 | 4.48 | 4.57 | 2.48 | met |
| steps.write_ratio (WL high over flip, DR22) | >= 3 (project) | 4.32 | 6.54 | 5.24 | 7.46 | 3.31 | met |
| steps.wl_write_ns / flip_ps | - | 1.39 / 322 | 2.03 / 311 | 1.00 / 191 | 1.82 / 244 | 1.80 / 544 | - |
| steps.vsw_v | - | 1.016 | 0.998 | 1.155 | 1.022 | 0.810 | - |
| snm.snm_mv (extracted cell) | >= 140 mV | 499.7 | 446.8 | 527.5 | 397.8 | 485.0 | met |
| model.split_err_mv (extracted column) | <= 15 mV | 7.97 | 5.20 | 18.57 | 55.06 | 7.45 | **not met** at ff, sf (pending) |
| model.pfail_ppm (stretch) | <= 1 ppm | 8e-284 | 5e-166 | 0 | 2e-215 | 2e-158 | met |
| standby.bits_ok (10 us stopped, DR1) | >= 64 bits (project) | 64 | 64 | 64 | 64 | 64 | met |
| power_up.bits_ok | >= 12 (project) | 12 | 12 | 12 | 12 | 12 | met |
| power_up.lines_max_pct | <= 10 % (project) | 84.9 | 100.7 | 78.1 | 88.9 | 90.3 | **not met** (pending) |

| figure | limit | value | status |
|---|---|---|---|
| offset.offset_mv, 30 fixed-seed samples at tt (extracted rt_sa) | sigma <= 15 mV | sigma 7.35 mV, samples -13.2 .. +22.6 mV | met |
| snm.snm_mv, 30 fixed-seed samples at tt (extracted rt_cell; the project's row) | >= 140 mV | least 424.6 mV | met |
| trim, 4 fixed-seed mismatch samples at tt (DR9), the state machine in the loop | split >= 110 mV, access <= 4.0 ns | trim.first = 0, 0, 0, 0 (code 3 each); access 2.622-2.681 ns; split (BL, DL) 357-370, 243-258 mV | met |
| energy.read_pj at tt, code 3 | <= 3.0 pJ | 9.34 pJ | **not met** (pending) |
| leakage.standby_ua at ff 105 C (stretch) | <= 1.0 uA | 5.81 uA after 10 us with the clock stopped: control 0.374, row 0.011, slices of bits 0-2 3.414, bit 3's columns 12-14 0.003, the read column 2.007 | stretch, **not met** (four attempts, doc/failures.md) |
| fsm.cases / fsm.failures (the state machine's own bench) | failures 0, cases >= 26 | 26 / 0 | met |
| flow: setup / hold slack, slow corner (ss_n40C_1v60) | >= 0 | 0.130 / 0.258 ns | met |
| flow: setup / hold slack, fast corner (ff_n40C_1v95) | >= 0 | 0.680 / 0.103 ns | met |
| flow: router DRC / KLayout DRC / unconstrained endpoints | 0 | 0 / 0 / 0 | met |
| flow: cells (with fill and taps) / logic cells / registers | - | 679 / 195 / 32 | - |
| planted faults: bit 0's write enable cut (wflip), RDONE wired to RWL (trim search at tt), TRIM in the gap's first cycle (fsm) | each caught | wflip.bits_ok below 8; trim.fail = 1 with no split or access printed; fsm.failures 26 | caught (faults PASS) |
| rt_cell alone (signoff/rt_cell.toml): DRC, LVS, extraction, read SNM | >= 140 mV | SNM 397.8 mV least (sf); 4.04 x 2.26 um pitch | SIGNOFF PASS |
| rt_sa alone (signoff/rt_sa.toml): DRC, LVS, extraction, offset | sigma <= 15 mV | 7.31 mV over 30 samples; 760.6 um2 | SIGNOFF PASS |
| rt_col alone (signoff/rt_col.toml): DRC, LVS, extraction, col.min_step_mv with ideal drivers | >= 35 mV | 48.3-83.0 mV at the five corners; 3403.7 um2 | SIGNOFF PASS |

The model at each corner (its terms, `make model`, the CI run): Vsw 0.997 / 0.910 / 1.138 /
0.959 / 0.802 V, C_RBL0 100.5 / 102.3 / 96.9 / 97.5 / 104.9 fF, C_col 37.0 / 35.5 / 37.1 / 34.3 /
38.1 fF, Icell 33.7 / 27.4 / 63.6 / 35.8 / 18.6 uA (tt / ss / ff / sf / fs), k = 32; the split
at every code against the extracted column's own read with WL15 and RWL rising together (t_res
= 0), and the read-failure probability at code 3 from the split less the offset (7.35 mV, the
offset run) and the cell and replica spreads (`model/README.md`).

The drawn column against the schematic (DR3; col, the column helper's runs): Cbit 15.5 fF
extracted at tt against 5.1 fF on the schematic, C_DL 23.6 against 10.0, C_col 39.1 against
15.1; C_RBL0 101.6 fF, dC 93.8 fF, Vsw 1.04 V at tt. Cword against the architecture's 64 fF a
row (about 2 fF a gate): one cell's share of a wordline on the extraction is 6.21-6.78 fF at the
five corners, 99-108 fF for the sixteen cells of a row (col in rt_col's own sign-off, the CI run
of ad5e3cd). The wordline driver was sized for 80 fF (rt_wldrv), so its last stage drives a
fan-out of about 6.3 on the drawn cell instead of 4.9; the macro benches simulate the extracted
cell, so their figures include it.

The trim bench now runs the state machine, `rtl/rt_trim.sv`, in Icarus Verilog under ngspice's
d_cosim against the transistor macro (one input vector, CLK and Q; one output vector; 10 ps
analog-to-digital bridges, 400 ps in d_cosim for the synthesised logic's clock-to-output): the
search's four words start as the inverse of the checkerboard (init_ok), a host reads one of them
and starts the search, and after it the host makes the timed read at the latched code. The
state machine's CEN, WEN, A and D change after CLK's rise (decoded from its state: a first
version registered them on the fall and missed the half cycle by 0.59 ns at the slow corner),
TRIM on the fall and only in idle cycles, 2.5 periods after a code's last read.

CI's time: the CI run took 37 min 26 s of wall clock on 8 cores and 188.8 CPU-minutes (user
11,199 s + sys 126 s, /usr/bin/time), against the budget of 200; the run of ad5e3cd before
this issue took 175.1. This issue added the replica fault's search (56.5 periods at tt, about
10 CPU-minutes), the model at five corners (about 6), the flow (about 2) and the state
machine's bench (seconds). On a 2-core machine the same CPU time is at least 95 minutes of wall
clock, inside CI's 120.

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
at tt, and the trim bench, 4 samples at tt), `make trim CORNER=ss` (the trim search by the state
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
- `doc/review.md`: each finding of the design review (DR1..DR22), the run that shows it and its
  status.
- `model/README.md`: the model's equations, its terms and where each comes from.
- `doc/failures.md`: each design failure met on the way, its cause and its fix.
- `doc/rt_col.png`, `doc/rt_cell.png`: the drawn read column and bit cell (`make plots`).
- `signoff/sram.limits.toml`: an equal copy of the locked limits of the specification.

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
RBL before the next edge at ss, and the read energy. The model, the trim state machine and the
datasheet come in the next issue.

![The drawn read column](doc/rt_col.png)

## Block diagram

```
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
| faults | `tests/faults/*.patch` | deliberate test bugs that signoff applies to a copy (a write path cut in bit 3) |

## Results

Every figure below is from one run unless another is named: `.ci/run` (which calls `make test`:
the three drawn blocks' own sign-off, then `signoff run signoff/sram.toml`) on a clean clone of
commit 989f8ce with ../shared beside it, on 2026-12-25, 8 cores; called "the CI run". Its
verdict was **SIGNOFF FAIL**, for two reasons: rows that failed and were not yet on
`signoff/pending` (written before the run from the tt runs), and the planted write fault of that
commit, a cut in cells/rt_col.spice, which the macro no longer reaches because it simulates the
drawn column's extraction (both mended in the commits after it: pending rows with these figures,
and a fault on bit 0's write enable, whose own command gives wflip.bits_ok 7 and exit 1 on a
patched copy, 8 and exit 0 on the clean tree, and `signoff run signoff/sram.toml --only faults`
PASS). Not signed off: only SIGNOFF PASS is. The three drawn blocks each ended in **SIGNOFF
PASS** on their own configuration in the same run.

Corners as the specification's: tt 1.80 V 25 C; ss 1.62 V -40 C; ff 1.98 V -40 C; sf 1.62 V
-40 C; fs 1.62 V 105 C (in this kit's models sf is fast NMOS, slow PMOS). The macro benches
simulate the extracted bit cell, sense amplifier and read column, the rest as schematics.

| figure | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| pattern.bits_ok | >= 128 bits | 128 | 60 | 128 | 64 | 68 | **not met** at 1.62 V (pending) |
| ripple.bits_ok | >= 128 bits | 128 | 60 | 128 | 60 | 64 | **not met** at 1.62 V (pending) |
| trim.first / trim.code | - | 0 / 3 | (d) | 0 / 3 | (d) | 0 / 3 | every code failed at ss and sf |
| trim.access_ns | <= 4.0 ns | 3.487 | - | 2.498 | - | 4.396 | **not met** at ss, sf, fs (pending) |
| trim.split_mv BL / DL | >= 110 mV | 586 / 427 | - | 845 / 571 | - | 369 / 297 | not printed where the search fails (DR9) |
| steps.min_step_mv | >= 35 mV | 60.95 | (b) | 33.16 | (b) | (b) | **not met** but at tt (pending) |
| steps.split0_mv / split7_mv | <= 80 / <= 600 mV (review) | 411.5 / 1009 | (b) | 534.9 / 1070 | (b) | (b) | **not met** (pending) |
| steps.tres_max_ps | <= 15 ps (review) | 304.5 | (b) | 223.8 | (b) | (b) | **not met** (pending) |
| steps.shortfall_mv | <= 10 mV (DR17) | 216.9 | (b) | 2.8 | (b) | (b) | **not met** but at ff (pending) |
| steps.dr18_mv | <= 10 mV (DR18) | 7.9 | 226.7 | 7.2 | 29.8 | 72.2 | met at tt, ff |
| steps.write_ratio (WL high over flip) | >= 3 (DR22) | 3.57 | 0.35 | 4.36 | 6.29 | 2.71 | **not met** at ss, fs |
| steps.vsw_v | - | 1.016 | 0.998 | 1.155 | 1.022 | 0.810 | - |
| snm.snm_mv (extracted cell) | >= 140 mV | 499.7 | 446.8 | 527.5 | 397.8 | 485.0 | met at every corner |
| standby.bits_ok (10 us stopped) | >= 64 bits (project) | (d) | 28 | (d) | 32 | 36 | **not met** at 1.62 V (pending) |
| power_up.bits_ok | >= 12 (project) | 12 | 4 | 12 | 4 | 4 | **not met** at 1.62 V (pending) |
| power_up.lines_max_pct | <= 10 % (project) | 64.2 | 49.5 | 44.5 | 44.0 | 65.3 | **not met** (pending) |

(b) the reads overlap at the 1.62 V
corners, so the figure is not a split (min_step negative, t_res in the tens of ns); (d) the bench did not finish
within signoff's time-out.

| figure | limit | value | status |
|---|---|---|---|
| offset.offset_mv, 30 fixed-seed samples at tt (extracted rt_sa) | sigma <= 15 mV | sigma 7.19 mV, samples -13.2 .. +22.5 mV | met |
| snm.snm_mv, 30 fixed-seed samples at tt (extracted rt_cell; the project's row) | >= 140 mV | least 424.6 mV | met |
| trim, 4 fixed-seed mismatch samples at tt (DR9; a run of the trim bench at tt by hand with the same circuit, signoff sim trim --corner tt) | split >= 110 mV, access <= 4.0 ns | trim.first = 0, 0, 0, 0; access 3.493-3.523 ns; split (BL, DL) 591-645, 440-485 mV | met |
| energy.read_pj at tt, code 3 | <= 3.0 pJ | 8.83 pJ: control 2.33, row decoder and RWL 1.42, bits 0-2 2.66, bit 3's columns 12-14 0.17, the read column 2.24 (the energy bench's ammeters) | **not met** (pending) |
| leakage.standby_ua at ff 105 C (stretch) | <= 1.0 uA | 5.95 uA, standby.bits_ok 64 | stretch, **not met** |
| rt_cell alone (signoff/rt_cell.toml): DRC, LVS, extraction, read SNM | >= 140 mV | SNM 397.8 mV least (sf); 4.04 x 2.26 um pitch | SIGNOFF PASS |
| rt_sa alone (signoff/rt_sa.toml): DRC, LVS, extraction, offset | sigma <= 15 mV | 7.31 mV over 30 samples; 760.6 um2 | SIGNOFF PASS |
| rt_col alone (signoff/rt_col.toml): DRC, LVS, extraction, col.min_step_mv with ideal drivers | >= 35 mV | 47.8-82.3 mV at the five corners (the column helper's run before the CI run); 3403.7 um2 | SIGNOFF PASS |

The drawn column against the schematic (DR3; col, the column helper's runs): Cbit 15.5 fF
extracted at tt against 5.1 fF on the schematic, C_DL 23.6 against 10.0, C_col 39.1 against
15.1; C_RBL0 101.6 fF, dC 93.8 fF, Vsw 1.04 V at tt.

CI's time: the CI run took 1 h 18 min 44 s of wall clock on 8 cores and 486 CPU-minutes (user
29,040 s + sys 124 s, /usr/bin/time), far over the 200 CPU-minute budget (signoff/pending,
ci-cpu): the trim search then re-ran every code from the ramp at ss and sf, where every code
failed, until signoff's time-out (mended after the run: one run for code 0, one for the rest),
standby did not finish at tt and ff, and the macro benches at five corners make up the rest.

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
at tt, and the trim bench, 4 samples at tt), `make trim CORNER=ss` (the trim search; prints the
chosen code). `make model` and `make datasheet` fail plainly until the next issue builds them.

## Tools

The project needs `signoff`, this machine's sign-off command: every simulation goes through it
(`signoff sim signoff/sram.toml BENCH --corner C` for one bench at one corner, `signoff run` for
the whole sign-off), it supplies the kit's models for each corner, and it runs DRC, LVS and the
extraction of the drawn blocks (KLayout, Magic and netgen). It also needs ngspice, KLayout, Magic,
netgen and the SKY130 kit under `$PDK_ROOT`, make, python3 and gdstk. `.ci/run` installs make,
python3 and gdstk and checks for the rest.

Only a last line of SIGNOFF PASS is signed off. Until every row is met and every part is built,
`make test` ends in SIGNOFF OPEN at best: all that failed is on `signoff/pending`, which CI
prints.

## Documents

- `doc/review.md`: each finding of the design review (DR1..DR22), the run that shows it and its
  status.
- `doc/failures.md`: each design failure met on the way, its cause and its fix.
- `doc/rt_col.png`, `doc/rt_cell.png`: the drawn read column and bit cell (`make plots`).
- `signoff/sram.limits.toml`: an equal copy of the locked limits of the specification.

# ratiotimed-sram

A 64-word x 4-bit SRAM hard macro on the SKY130 1.8 V devices, designed at transistor level for the
scratchpad of a small processor: one port, synchronous, 1.62-1.98 V, -40 to 105 C, a 5 ns cycle.
Its sense timing comes from a replica bitline whose load is set by a 3-bit production trim code,
so that sense enable fires when the selected bitline has split far enough at every corner. It
is built from 6T cells under logic rules, a row decoder of two 2-to-4 predecoders and NOR
wordline drivers, PMOS precharge, a 4:1 column mux (NMOS legs with a PMOS beside each for reads),
write drivers, StrongARM sense amplifiers and the replica bitline, all hand-written SPICE
subcircuits in `cells/`, one block a file, sized from the tables in `tables/`.

This is the first cut of the whole macro (every block as a first cut, the control logic it needs,
a bench for every row of the specification). Corners, mismatch, the drawn column, the model, the
trim state machine and the datasheet come next; `signoff/pending` lists what is not met or not
built yet.

## Block diagram

```
 A[5:2] -> flops -> rt_predec x2 -> rt_wldrv x16 -> WL[15:0] ---------------------------------+
 CLK CEN WEN -> rt_ctrl: ACT, PREB, SEL/SELB, WE, SAE latch -> RWL (copy of a WL driver) --+  |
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
| read column | `cells/rt_col.spice` | bit 3's column 15: 16 cells, its precharge, bit 3's mux slice, write driver, SA and the replica (to be drawn) |
| levels | `levels/rt_bitcol, rt_slice, rt_rowdec, rt_macro` | the array, slices, row decoder and the whole macro |
| benches | `benches/*.sp` | plain ngspice decks, one for each row and figure of the specification |

## Results

All figures below are from one run: `make test` (`signoff run signoff/sram.toml`) by `.ci/run`
on a clean clone of commit 4779e22, on 2026-12-25 (8 cores, 31 min 30 s wall clock for the whole
of CI). Its verdict was **SIGNOFF OPEN**: what failed is on `signoff/pending`. Every run is on the
schematic; nothing is drawn or extracted yet. Corners as the specification's: tt 1.80 V 25 C;
ss 1.62 V -40 C; ff 1.98 V -40 C; sf 1.62 V -40 C; fs 1.62 V 105 C (in this kit's models sf is
the fast-NMOS, slow-PMOS corner and fs the reverse; fs gives the smallest split here). Pattern and
ripple run at code 3, the least code the trim can choose; trim at the code it chose.

| figure | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| pattern.bits_ok | >= 128 bits | 128 | 128 | 128 | 128 | 128 | met at every corner |
| pattern.q_hold_ok | 1 (Q holds through writes) | 1 | 1 | 1 | 1 | 1 | holds at every corner |
| ripple.bits_ok | >= 128 bits | 128 | 128 | 128 | 128 | 128 | met at every corner |
| trim.first | - | 0 | 0 | 0 | 0 | 0 | - |
| trim.code (trim.sat = 0, trim.fail = 0 at every corner) | - | 3 | 3 | 3 | 3 | 3 | - |
| trim.access_ns | <= 4.0 ns | 2.345 | 3.587 | 1.682 | 3.183 | 2.935 | met at every corner |
| trim.split_mv on BL15/BLB15 | >= 110 mV | 641.1 | 802.9 | 828.5 | 987.0 | 419.8 | met at every corner |
| trim.split_mv on DL/DLB | >= 110 mV | 510.3 | 485.2 | 619.7 | 552.6 | 360.1 | met at every corner |
| trim.sae_high_ns | - | 3.49 | 2.66 | 3.91 | 2.91 | 3.14 | - |
| steps.split0_mv | - | 438.8 | 515.9 | 568.0 | 657.4 | 281.0 | - |
| steps.split1_mv | - | 459.5 | 557.5 | 592.0 | 722.2 | 301.6 | - |
| steps.split2_mv | - | 528.1 | 676.3 | 673.1 | 846.1 | 345.8 | - |
| steps.split3_mv | - | 605.5 | 783.8 | 778.7 | 965.0 | 395.2 | - |
| steps.split4_mv | - | 692.8 | 939.2 | 880.3 | 1104.5 | 445.5 | - |
| steps.split5_mv | - | 778.6 | 1033.5 | 999.4 | 1112.6 | 498.6 | - |
| steps.split6_mv | - | 864.2 | 1104.8 | 1098.6 | 1148.8 | 552.6 | - |
| steps.split7_mv | - | 954.7 | 1118.4 | 1170.4 | 1164.6 | 608.3 | - |
| steps.min_step_mv | >= 35 mV | 20.7 | 13.6 | 24.0 | 8.1 | 20.6 | **not met** at any corner (pending) |
| snm.snm_mv | >= 140 mV | 499.6 | 446.8 | 527.5 | 397.8 | 485.0 | met at every corner |
| standby.bits_ok (10 us stopped) | >= 64 bits (own row) | 64 | 64 | 64 | 64 | 64 | met at every corner |
| standby.standby_ua (at the corner's own temperature) | - | 0.0090 | 0.0033 | 0.0068 | 0.0033 | 0.6731 | - |

| figure | limit | value | status |
|---|---|---|---|
| offset.offset_mv, 30 fixed-seed mismatch samples at tt (rt_sa alone) | sigma <= 15 mV | sigma 6.11 mV, samples -12.46 .. +14.14 mV | met |
| snm.snm_mv, 30 fixed-seed mismatch samples at tt (rt_cell alone; the project's own row) | >= 140 mV | least 429.2 mV, most 508.1 mV | met |
| energy.read_pj at tt, code 3, one CLK period with the restore, all four Q rising | <= 3.0 pJ | 5.37 pJ | **not met** (pending) |
| leakage.standby_ua at ff 105 C, clock stopped 10 us after the pattern (stretch) | <= 1.0 uA | 2.53 uA, with standby.bits_ok = 64 | stretch, **not met** (pending, not gating) |
| model.split_err_mv, model.pfail_ppm | <= 15 mV, <= 1 ppm | not built (model bench, later issue) | pending |

Time of one macro transient at tt: the pattern bench (340 ns of the whole macro, about 3,000
devices) took 9 min 26 s in the run above (from its run folder's file times), with the run's other
simulations sharing the 8 cores;
`make typ` on a clean clone of commit 5e8361c took 8 min 47 s (its own /usr/bin/time), with four
other simulations running beside it. Other figures of that run: trim.access_ns is the slowest
of eight CLK-to-Q edges at 50 %; trim.split_mv is the smaller of two reads at SAE's 50 % rise.
What the failures taught, and the attempts on trim_step, are in `doc/failures.md`.

## Use

Two commands set the project up and check it:

    make typ     # the main job: the pattern on the whole macro at tt; prints pattern.bits_ok
    make test    # what CI runs: signoff run signoff/sram.toml, then signoff/pending

Other targets: `make tables` (gm/ID, FO4, capacitance and cell read-current tables at the five
corners, into `tables/`), `make corners` (pattern and ripple at every corner), `make mc` (offset
and SNM, 30 fixed-seed samples at tt), `make trim CORNER=ss` (the trim search; prints the chosen
code). `make layout`, `make model` and `make datasheet` fail plainly until a later issue builds
them.

## Tools

The project needs `signoff`, this machine's sign-off command: every simulation goes through it
(`signoff sim signoff/sram.toml BENCH --corner C` for one bench at one corner, `signoff run` for
the whole sign-off), and it supplies the kit's models for each corner. It also needs ngspice and
the SKY130 kit under `$PDK_ROOT`, make and python3. `.ci/run` installs make and python3 and
checks for the rest.

Only a last line of SIGNOFF PASS is signed off. Until every row is met and every part is built,
`make test` ends in SIGNOFF OPEN: all that failed is on `signoff/pending`, which CI prints.

## Documents

- `doc/review.md`: each finding of the design review (DR1..DR15), the run that shows it and its
  status.
- `doc/failures.md`: each design failure met on the way, its cause and its fix.
- `signoff/sram.limits.toml`: an equal copy of the locked limits of the specification.

# ratiotimed-sram

A 64-word x 4-bit SRAM hard macro on the SKY130 1.8 V devices, drawn at transistor level for the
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

The table of results is filled from the sign-off run of this design (`make test`); until then see `signoff/pending` and `doc/failures.md`.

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

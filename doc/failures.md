# Design failures

Each failure met while designing ratiotimed-sram: what failed, its cause, its fix. Newest last.

## The hvt PMOS bin W=0.42, L=0.45..1.0 does not load at ss
- **What failed:** the first bit cell, with pull-ups pfet_01v8_hvt W=0.42 L=0.5, stopped ngspice
  at ss with "Fatal error: detected during BSIM4v5.5.0 parameter checking" (Dsub and Pclm
  negative in the kit's phighvt_model.46).
- **Cause:** the kit's bin for that width and length range carries parameters that BSIM4 refuses
  at the ss corner; L=0.15, 0.25, 0.35 and 1.0 load (a sweep of L at ss, by hand).
- **Fix:** the cell's pull-ups are W=0.42 L=1.0 (weaker still, which suits write and leakage).
  The kit's own delay cells sky130_fd_sc_hd__dlygate4sd3_1 and clkdlybuf4s50 use that bin, so
  rt_ctrl does not use them.

## A minimum-length access device reads 80 uA at ss
- **What failed:** with the access at L=0.15 the cell read 80 uA at ss, 3 mV/ps into C_col, far
  over the architecture's 1 mV/ps (DR4); lengthening it to 0.5 um still gave 55 uA.
- **Cause:** the narrow (0.42 um) access device is barely length-limited; its current falls slowly
  with L (tables/cell_read_ss.csv).
- **Fix:** access L=1.5 um, 27 uA at ss. The cost is wordline load: about 5 fF a gate instead of
  the architecture's first estimate of 2 fF, which the wordline driver is sized for.

## The ACT set pulse was too narrow to set its latch
- **What failed:** in benches/ctrl.sp at tt, ACT never rose: the set pulse, CLK delayed by one
  dlymetal6s2s cell against two, was 20 ps wide and nor3_1 never rose; then, with a wider pulse,
  the NOR latch loaded by five gates flipped only on some edges.
- **Cause:** the kit's delay cells are 50-80 ps each at tt, and a latch whose output carries a
  large load needs the set input for longer than its own two gate delays.
- **Fix:** the set pulse comes from a toggle flop clocked with the input flops (it tracks their
  clock-to-Q) XNOR its copy four delay cells later; the latch is two nor2_1 and a buf_4 drives
  ACT's load.

## The write timer of six long-channel inverters was 2.7 ns
- **What failed:** benches/ctrl.sp at tt held ACTW high 2.75 ns in a write.
- **Cause:** each nfet W=0.42 L=1.0 stage is about 0.45 ns at tt, three times the estimate.
- **Fix:** two stages (ACTW high 0.8 ns at ss in the same bench).

## The pattern transient stopped with 'timestep too small'
- **What failed:** the first pattern run at tt stopped at 127.5 ns (a falling CLK edge, where the
  inputs change) with "Timestep too small", after 6.6 minutes.
- **Cause:** ngspice's default trapezoidal integration and sparse solver on the 3,000-device macro.
- **Fix:** `[spice] options = "klu method=gear"` in signoff/sram.toml. The same 128 ns ran to the
  end with gear (4 min 44 s with the sparse solver) and with KLU (2 min 39 s, trapezoidal).

## A minimum trim switch on four load units made code 4 slower than code 3
- **What failed:** the steps bench at tt gave a smaller split at code 4 than at code 3, by 65 mV:
  the binary load did not add up.
- **Cause:** every transmission gate was W=0.42. On the four-unit load its resistance times the
  load (about 34 fF) was a time constant comparable to the replica window, so most of that load
  never charged RBL's fall in time, while codes 1-3 switched in one and two units fully.
- **Fix:** each switch scaled with its load (0.42, 0.84, 1.68 um for one, two and four units),
  so that every bit's RC is the same few tens of ps; the splits then rise with every code.

## A wordline fell slowly at the end of an access
- **What failed:** in benches/rowdec.sp at ss the selected wordline fell late after ACTW fell;
  the end of an access (architecture step 6) waits for it.
- **Cause:** the fall path runs through the predecoder's enable PMOS and the first inverter's hvt
  PMOS, sized first for leakage and not for speed.
- **Fix:** the enable PMOS of rt_predec widened to 3.0 um and the first inverter's PMOS of
  rt_wldrv to 4.0 um (two fingers of 2.0 um, hvt).

## The row decoder's bench left its load cells at their metastable point
- **What failed:** in the first benches/rowdec.sp the sixteen load cells of each row had free
  storage nodes, and the operating point put every cell at its metastable point, where it draws
  crowbar current and loads the wordline unlike a cell that holds a bit.
- **Cause:** a symmetric cell has a DC solution at its midpoint, and ngspice's operating point
  finds it; a failed operating point also becomes a transient one without notice.
- **Fix:** the bench writes a checkerboard into the load cells by .ic; standby current is taken
  with the state held.

## The StrongARM's reset kicked DL far above VDD
- **What failed:** benches/sa_timing.sp at ss: with SAE falling only 0.1 ns before PREB rose, DL
  started the read at VDD + 0.8 V; with the DL precharge PMOS at 0.42 um, DL still reached
  VDD + 0.45 V during precharge.
- **Cause:** when SAE falls, the reset devices lift the input gates' channel charge (about 13 fC
  a side) into DL/DLB, which only the DL precharge can take.
- **Fix:** SAE falls at the CLK edge (rt_ctrl resets the SAE latch there), about 1 ns before PREB
  rises, and the DL precharge PMOS are 0.84 um: DL stays within 0.12-0.18 V of VDD.

## A NAND latch on the StrongARM outputs gave an offset that followed the last read
- **What failed:** the offset bench with the SR latch's gates on ON/OP directly: about +-1.8 mV
  of offset that changed with the previous decision, and 60 mV with a NAND input on its top nfet.
- **Cause:** the latch loads ON and OP by its state (an inverted or an off channel).
- **Fix:** two equal inverters (SN, RN) between ON/OP and a NOR latch: equal loads whatever the
  latch holds (input-referred gain 0.01-0.04 mV per mV of their mismatch).

## Balanced decisions of the StrongARM hung at ss
- **What failed:** with latch PMOS of 1/0.3 um, inputs 0.1-0.4 mV from the flip point were still
  undecided 3 ns after SAE at ss (the offset search's decision check failed).
- **Cause:** both outputs settled near 0.65 V, where the latch NMOS are barely on and the loop
  gain is low.
- **Fix:** latch PMOS 2/0.15 um: the balance point is higher and every such trial decides within
  3 ns at ss; their share of the offset is 0.5 mV.

## The steps bench changed TRIM in the middle of the slow reads
- **What failed:** the first full sign-off run (`make test` on commit 5e8361c, 2026-12-24) gave steps.min_step_mv
  = -198.8 mV at ss: the split at code 7 (670.9 mV) came out below that at code 6 (869.7 mV),
  and at sf code 7 was below code 6 as well.
- **Cause:** the bench changed TRIM at the falling CLK edge, 2.5 ns after the read's edge, as it
  changes the other inputs; but TRIM is not sampled by a flop, and at ss sense enable rises
  about 2.9 ns after the edge (the run's ts7 - 55 ns), so the load was switched out in the
  middle of the read. The trim search did the same on the last read of each code.
- **Fix:** in steps and trim, each code is set 0.9 of a period after the edge of the access
  before, when that access has ended and precharge is on (the specification: TRIM changes only
  between accesses).

## RBL was not back at VDD before the next access at the high codes
- **What failed:** a copy of the steps deck at tt with RBL saved (run by hand with ngspice on the
  sign-off run's netlist) showed RBL at 1.758, 1.723 and 1.680 V at the CLK edges that start the
  reads at codes 5, 6 and 7 (1.799-1.800 V at codes 0 to 2, 1.794-1.795 V at codes 3 and 4).
- **Cause:** RBL, unlike a bitline, falls the whole way (to -0.4 V, kicked below ground when RWL
  falls) and carries up to about 80 fF at code 7; the W=0.55 precharge PMOS copied from rt_pre
  cannot restore it within the architecture's step 7 window, so the high codes start low and
  trip early.
- **Fix:** rt_replica's precharge PMOS W=2.0 (on-resistance about 2.5 kOhm at ss).

## A read after a read started with DL 0.2 V higher than a read after a write
- **What failed:** steps at tt gave 20.7 mV from code 0 to code 1 against 69-90 mV for the other
  steps. The code-0 read is the one right after the write; a copy of the steps deck with more
  nodes saved showed BL15 at 1.846 V at sense enable in it and 1.89-1.90 V in the reads after a
  read, and DL at 1.92-1.98 V when SEL opened after a read against 1.88 V after the write.
- **Cause:** SAE falls 0.45 ns after CLK and PREB rises 0.5 ns later. With SAE low, the
  StrongARM's tail node T creeps up to VDD-Vt through the input pair for several hundred ps, and
  its gate coupling holds DL/DLB up to 0.3 V above VDD against the DL precharge; after a write SAE
  was already low, so there was nothing to settle. sa_timing with that window (SAE falling 0.5 ns
  before PREB rises) showed 216 mV between the two cases; a wider DL precharge (1.68, 2.5 um)
  only brought it to 118-135 mV and raised PREB's own kick.
- **Tried:** a tail reset PMOS (1.0/0.15) on SAE low in rt_sa: 12.5 mV between the two cases in
  the same bench, SAE to Q 0.437 -> 0.454 ns at tt, offset sigma 6.53 mV over 30 samples at tt;
  the least step at tt became 63.8 mV (steps at tt).
- **Why it was taken out again:** with it, the trim bench at fs did not finish in signoff's 30
  minutes. A copy of its search (50 ps steps) to 17.97 ns took 19 Newton iterations a time point
  against 3.75 without the device (same cells otherwise): with SAE low every terminal of the input
  pair sits at VDD, and the pair's source and drain swap about Vds = 0 as DL moves. rt_sa is back
  to the first cut; the read-after-read kick stays open (signoff/pending, trim_step). Next to try:
  a reset that leaves the pair off with margin, or SAE's fall moved earlier against PREB's rise.

## The wordline lagged RWL by half the detector and SAE path: t_res of hundreds of ps
- **What failed:** steps gave a split of 439 mV at code 0 at tt (the architecture plans
  60-80 mV) and splits above 1 V at the high codes at ss and sf, where the bitline saturates and
  the steps shrink (13.6 mV at ss). A copy of the steps deck with the timing nodes saved showed,
  at tt and code 0: RWL at 50 % 1.270 ns after CLK, the far WL 1.452 ns, RBL's trip 1.479 ns,
  SAE 1.813 ns. The WL led SAE by 361 ps while the replica window (RWL to RBL's trip) was
  209 ps: 152 ps uncancelled at code 0 and 281 ps at code 7, where RBL falls slower and the
  detector is slower.
- **Cause:** the first cut's wordline path had only an inv_2 beyond RWL's besides buf_4 and the
  predecoder, 182 ps against 334 ps from RBL's trip to SAE.
- **Tried:** the wordline path in rt_ctrl through a copy of the detector inverter and of the SAE
  path's nand3_1 and nand2_1 (DR4: gate for gate), and PREB's return through copies of the same
  nand3_1 and nand2_1, so that it still followed the far WL's fall (DR8). With it (and without
  the tail reset of the entry above) an interrupted make test gave least steps of 34.6, 44.6,
  47.5 and 8.2 mV at tt, ss, ff and sf and splits at code 0 of 283-374 mV; pattern met at sf and
  fs (signoff sim pattern).
- **Why it was taken out again:** in the same make test the trim bench's timed read at tt lost
  its operating point (dynamic gmin, true gmin and source stepping all failed, 'Transient op
  failed'), so the run was void. The first cut's operating point there is fragile as well (gmin
  stepping failed at tt, ff and fs in the first make test, on commit 5e8361c, and source stepping then found it),
  so the matched path waits until that operating point is made robust (signoff/pending).
  rt_ctrl is back to the first cut.

## The replica with K=5 and 40 fF of fixed load did not time the read (DR16)
- **What failed:** the first cut gave 281-657 mV of split at code 0, every code passed at every
  corner, and the high codes saturated the bitline (least step 8-24 mV; make test on 4779e22).
- **Cause:** C_RBL0/K about 8 fF (six times the replica equation's need), and a detector and SAE
  path that RWL's lead did not cancel (t_res of 150-280 ps).
- **Fix:** every one of the 16 replica places is a replica cell with both access devices on RBL
  (K = 32); the fixed load cut to the wires, junctions, detector and switches; the trim load
  re-sized from the equation (benches/col.sp prints its terms). A first version with K = 16
  (one side of each place) measured C_RBL0 = 29 fF and a step of 110-118 mV at tt on the
  schematic column, twice the need, with split(0) about 110 mV at RBL's trip (col at tt).

## An NMOS-heavy detector was slow and followed RBL's slope
- **What failed:** with the detector's first stage p 0.42 / n 1.26 (chosen for the least spread
  of Vsw over the corners, 1.33-1.4 against 1.5-1.6), RDONE rose 100-200 ps after RBL crossed
  the trip at tt (col at tt).
- **Cause:** the output rises through the weak PMOS only once RBL nears the NMOS threshold, so
  the delay grows as RBL's slope falls; a delay that follows the code cannot be cancelled by a
  fixed lead of RWL.
- **Fix:** a balanced first stage (p 0.84 / n 1.0, then 1.68 / 2.0) driving only the second
  stage's gate; RDONEB for the replica pull-downs from a fourth stage (about 125-180 ps from
  the trip to RDONE at tt/fs, col).

## RWL's edge kicks RBL far above VDD
- **What seen:** with ideal 50 ps RWL edges RBL rose to 2.34 V (K = 16) and 2.65 V (K = 32)
  before falling (col at tt, waveform by hand).
- **Cause:** the access gates' coupling into RBL as RWL rises.
- **Why it stays:** the bitline is kicked the same way by its one cell, and both lose the same
  time (about 30 ps) to remove the kick's charge, so it cancels in the split (measured: RBL
  0.5 V on 31 fF against BL 0.07 V on 15 fF, both about 29-31 ps of their cell current).

## The first matched wordline path left t_res at 112-155 ps
- **What failed:** steps at tt with the copy of the detector and SAE path in ACTW's rise:
  RWL led the far WL by 267 ps while the real path from RBL's trip to SAE took 380-421 ps.
- **Cause:** the copy is driven by a sharp logic edge, the detector by RBL's ramp.
- **Fix (partial):** a load on the copy's first stage; t_res then -16..+30 ps at tt. The copy's
  delay is steep in that load (0.2 um of its gate moved t_res by 38 ps), and the real path's
  delay still varies 34-44 ps over the eight codes; a first stage twice as wide cut that to
  34 ps (steps at tt, three variants run side by side). |t_res| <= 15 ps is not met
  (signoff/pending).

## A write timer of three long-channel stages from RWL's far end left the lines low
- **What failed:** WL high 2.14 ns in a write at tt (6.6 flip times) and BL 0.9 V short of VDD
  at the next edge (steps at tt).
- **Cause:** three stages of about 0.45 ns, counted from the wordline's own rise.
- **Fix:** two stages: 1.6 ns at tt, 5.0 flip times (steps at tt).

## RBL's precharge device was too small once RBL carried the trim loads
- **What failed:** RBL 346 mV short of VDD at the read after a write, 10-57 mV after reads
  (steps at tt), and a read after a write 14 mV weaker than after a read (DR18).
- **Cause:** W = 0.55 um for RBL's own load (about 80 fF once drawn), from -0.6 V after RWL's
  fall.
- **Fix:** W = 2.0 um, and each trim load its own precharge device scaled with it: every line
  within 5.2 mV of VDD at every read's edge at tt (steps at tt).

## The write timer held END over the next write's set pulse at ss
- **What failed:** pattern at ss lost every second write (the benches helper's trace).
- **Cause:** WT (RWL's far end through two long stages) stayed high about 2.5 ns after RWL fell.
- **Fix:** WT also needs RWLF (and3b): it falls as soon as RWL does.

## The bench's vdd was the node, not the parameter
- **What failed:** trim's timed read printed no figure ("let: too many args") and energy printed
  a vector for read_pj.
- **Cause:** in .control, `vdd` named the saved node vector v(vdd) of the new plot, not the
  deck's parameter.
- **Fix:** the benches read the supply as the .csparam vsup.

## The steps bench read two words at alternate codes
- **What failed:** on the drawn column the splits came in equal pairs (405, 413, 581, 576, 758,
  752 mV for codes 0..5 at tt) and the least step was negative.
- **Cause:** codes alternated between word A (BLB15 falls) and word B in the next row (BL15
  falls); the two differ by 70-110 mV on the drawn column (ab_mv), which the bench took as a step.
- **Fix:** every code is read on A, with a read of B between them so that each read's Q still
  changes; ab_mv prints the difference. Least step 61 mV at tt on the drawn column.

## ACT set by a CLK pulse did not close the cycle at ss
- **What was tried:** CEN held by a latch transparent while CLK is low, and a four-delay-cell
  pulse at CLK's rise setting ACT, instead of the toggle flop's clock-to-Q; WE held off until the
  wordline enable had risen (the address and WEN flops settle later than ACT then).
- **Result:** CLK to RWL 1.51 ns instead of 1.76 at tt and 2.38 instead of 2.8 at ss (steps, a
  copy of the tree); at ss the reads still overlapped the next access. Not kept: its margin for
  the address against the wordline enable at ff (DR15) was not shown.

## Power-up left the control latches at mid-rail
- **What failed:** power_up at tt: SAE at 33 % and RWL at 74 % of VDD during a 20 ns ramp; at ss
  all wordlines rose to about 1 V together (the benches helper's runs).
- **Cause:** below about 1.2 V the flops and latches sit near VDD/2 for longer than the ramp.
- **Tried (1):** MOS capacitors that skew the ACT and SAE latches to come up reset: RWL 66 %, SAE
  37 % at tt (kept).
- **Tried (2):** a flop of CEN, clocked with the others, resetting the ACT latch through its END
  input (ENDN = NOR3(SAE, WT, CENQ)), so that every edge with CEN high clears a latch that came
  up set: at ss RWL 100 % and SAE 101 % of VDD (power_up at ss on a copy, the lead's run), no
  better. Not kept.
- **Tried (3):** the same flop blocking the set as well, ACT = NOT((TXN or CENQ) and ACTB)
  through an o21ai_4 in place of the set NAND: at ss RWL 95.6 %, SAE 37.7 %, the wordlines
  9.9 % (power_up at ss on a copy). Not kept: it does not meet the row, and it puts a second
  PMOS in series on ACT's rise, the start of every access, where the access at ss has 23 ps.
- **Cause, from the third copy's waveforms at ss:** until the supply passes about 1.3 V (16 ns
  into the 20 ns ramp at ss, -40 C) every node of the control follows about half the supply
  (ACT 0.65 V, ACTWR 0.72 V, CENQ 0.65 V, TQ 0.68 V at VDD = 1.26 V): the standard cells' hvt
  PMOS and the cold NMOS are both near threshold, no stage regenerates, and no flop holds a
  state, so no gate made of them, a CEN flop included, can hold the access off. The wordline
  drivers amplify ACTWR's half level: RWL rose to 1.49 V at VDD = 1.50 V, and everything fell to
  its reset state only at about 1.54 V (19 ns). What holds RWL and SAE down below that supply is
  a power-on reset built from devices that work there (a supply detector with its own bias,
  holding the wordline and SAE drivers' inputs), which this issue does not build: the row stays
  pending with its figure.

## The access at 1.62 V overran the 5 ns cycle: the control's stage count
- **What failed:** pattern, ripple, the trim search and power_up at ss, sf and fs (60-68 of 128
  bits, CI run of 989f8ce): CLK to RWL took 1.76 ns at tt and about 2.75 ns at ss, SAE rose 4.5 ns
  after the edge at ss, and a write's wordline fell 5.0 ns after it, so accesses overlapped.
- **Cause:** the lead's timing deck (a copy of the tree, 50 % crossings of every control node
  after a read's edge, signoff sim at tt and ss) showed the stages one by one: a CEN flop's NOR
  and a NOR latch with a buffer after the toggle flop (0.5 ns at tt); ACTW's NAND3 waiting for
  PREB, itself ACT through an or2_2 and a buf_8 (0.35 ns at tt, 0.54 ns at ss); an and2 after the
  NAND3's inverter; SAE driven by the latch's nand2_4 into the four SAs (0.45 ns at ss); and at the
  end of the access RWL's fall to PREB's through the or2_2 and buf_8 (0.76 ns at ss), with the SAE
  latch's reset through a nand2_1.
- **Fix:** the toggle flop toggles only when CEN is low (D = XNOR(TQ, CEN)), its pulse sets a
  NAND latch directly; ACTWN = NAND(ACT, SAEN) without PREB (PREB leads RWL by 0.3 ns at tt and
  0.4 ns at ss); ACTWR an inverter; PREB = NAND(not ACT, not RWLF) in a nand2_8; the SAE latch a
  nand2_2 pair with a buf_12 into the SAs. CLK to RWL 1.05 ns at tt, 1.63 ns at ss; at ss SAE at
  3.30 ns at code 3, PREB back low 4.28 ns after a read's edge and 4.00 ns after a write's.
- **Seen on the way:** with four delay cells the set pulse (TXN) was too short for the NAND latch
  to hold itself in a run with reltol = 3e-3 (ACT rose and fell within 13 ps; the access was
  lost); six delay cells hold it there too. The same run moved every edge by about 0.1 ns, so the
  benches keep the default tolerance.

## On the drawn column the copy of the detector path was 0.25 ns short: t_res +230..+305 ps
- **What failed:** steps at tt in the CI run of 989f8ce: t_res +233..+305 ps, split(0) 411 mV,
  split(7) 1009 mV; at ff the splits passed 1 V and the least step fell to 33 mV.
- **Cause:** the lead's timing deck at tt: the copy's stages took 0.51 ns from ACTWN to ACTW,
  the real path 0.61 ns from RBL's trip to SAE (the detector's first stage on RBL's ramp, and the
  SAE driver's load, which the copy's 25 fF stand-in did not carry).
- **Fix:** the copy re-built stage for stage with the re-timed SAE path (the latch's nand2_2 and
  an or2_2 into 20 fF for SAE's buf_12), and the load on its first stage 4.4 -> 7.6 um: t_res
  -77..-7 ps at tt, split(0) 130 mV, split(7) 697 mV, least step 71.8 mV (steps at tt, the lead's
  run). Not met: at ss the detector's first stage trips near the NMOS threshold, its delay from
  RBL's trip twice the copy's, and t_res runs from -147 ps at code 0 to +161 ps at code 7 (steps at
  ss); |t_res| <= 15 ps stays pending.
- **Seen on the way:** with the copy in a write too, the write's wordline lost the copy's delay:
  2.68 flip times at tt. The or2's second input now lets ACTW rise with ACTWR in a write (4.32).

## RBL was not back at VDD at the next edge at ss
- **What failed:** steps at ss on the re-timed control: RBL 50-90 mV short of VDD at the reads'
  edges at codes 0-4, 130-870 mV at the high codes and after a write; BL15 and DL up to 0.5 V
  short at code 7 (the lead's runs). RWL's fall kicks RBL to -0.59 V, and its W=2 precharge at
  -40 C and 1.62 V needs more than the 0.7-1 ns that is left after PREB falls at 4.0-4.3 ns.
- **Tried:** PREB's fall through a nand2_8's NMOS stack instead of an or2_2 and a buf_8 (0.38 ns
  from RWL's fall instead of 0.76 at ss; kept); ACTWN = NAND3(ACT, SAEN, SSETB), which ends the
  wordlines two stages earlier after the decision (not kept: its three-high stack made the start
  of every access 40 ps slower at ss, and the trimmed access 4.007 ns at ss, over 4.0).
- **Left:** a wider RBL precharge (drawn in rt_col) and a smaller RWL kick; the rows cycle_closes
  and cycle_closes_timed stay pending.

## The pattern with the clock stop inside did not finish at ff and fs
- **What was tried:** to save the standby bench's 50 accesses at five corners, the pattern bench
  stopped the clock for 10 us between pass 1's writes and its reads, and the standby row read
  pass 1's bits from it (a stimulus generator, scripts/stim.py, with the stop as a parameter).
- **Result:** 128 and 64 bits at tt, ss and sf, but at ff and fs the run did not finish within
  signoff's 30 minutes in the CI run of dc90831 (8 runs on 8 cores): the stop costs 7-8 Newton
  iterations a time point at ff even with abstol = 1e-10 (a 1 us stop probe at ff: 100 s; at
  fs 60 s), on top of the pattern's 83 accesses (768 s at tt alone). The locked row pattern was
  then not measured at two corners.
- **Fix:** the pattern runs without the stop again (15 minutes at ff alone, the lead's run), and
  a standby bench runs the same sequence only to the end of pass 1, with the stop before pass 1's
  reads (64 bits at ff, about 20 minutes on a shared machine); the longest benches may take 45
  minutes (signoff's per-bench limit).

## The write bypass of the copy was late at sf
- **What failed:** steps at sf in the CI run of dc90831: t_res +619 ps at code 0 and the split of
  a read after a write 43 mV above the one after a read (read_history).
- **Cause:** the copy's last stage was an or2_2 of the copy's output and not WENQ; after a write
  WENQ rises at the flops' clock-to-Q, and the or2's output falls through its series PMOS, slow at
  sf (-40 C, slow PMOS): it was still high when ACTWR rose, so ACTW and the far WL rose with RWL
  and the cells pulled for the copy's 0.8 ns more.
- **Fix:** CSD = NAND(not CS2, WENQ), WENQ at the last gate through its NMOS: t_res 87 ps and
  read_history 4.6 mV at sf (steps at sf, the lead's run).

## The 10 us clock stop did not converge at tt and ff
- **What failed:** the standby bench timed out at tt and ff in the CI run of 989f8ce (30 minutes,
  signoff's limit), though it took 14-17 minutes at ss, sf and fs.
- **Cause:** found with a probe deck (three writes, a read, then the clock stopped for 1-2 us;
  the lead's runs with signoff sim, rusage): in the stop, with the extracted read column, gear
  integration needed 13-28 Newton iterations a time point at tt (83,570 iterations for 2,972
  points in a 2 us stop, 848 s) against 4.2 with the column's schematic (57.6 s for a 1 us stop);
  the same deck at ss took 6.3 a point. No node of the probe moved more than 0.011 mV in the stop,
  so it is the solver, not an oscillation: currents of leakage size at high-impedance nodes of the
  extraction that gear, at the default current tolerance of 1 pA, does not settle at tt.
- **Tried:** rshunt = 1e12 (no change, at ss); steps of at most 1, 2 or 5 ns (2 ns best at ss,
  none cured tt); trapezoidal integration (69.9 s at tt, 4.5 iterations a point); abstol = 1e-10
  with gear (81.3 s at tt).
- **Fix:** abstol = 1e-10 (a 100 pA current tolerance, against the microamperes that the
  standby current and the cells' holding currents are), gear kept for the falling CLK edge that
  once stopped the trapezoidal rule.
- **Not enough at ff and fs:** in the CI run of 2a120c7 the standby bench (the pattern's first pass
  with the stop) took 710-1102 s at tt, ss, ff and sf but 2245 s at fs, and the leakage bench at
  ff 105 C did not finish within 45 minutes. Trapezoidal integration in those two decks only:
  the standby bench at fs 935 s, at ff 895 s, at tt 594 s, at ss and sf 451-499 s, 64 bits at
  all five corners (signoff sim standby, the lead's runs on a shared machine); the other benches
  keep gear.

## CI took 349 CPU-minutes against its budget of 200
- **What failed:** the CI run of 2a120c7 took 348.9 CPU-minutes (user 20,796 s + sys 136 s) and
  1 h 16 min on 8 cores; on a 2-core machine it would overrun CI's 120 minutes. By the runs' own
  wall time: standby 23 %, pattern 22 %, ripple 21 %, trim 10 %, steps 9 %; the leakage bench at
  ff 105 C ran into its 45-minute limit.
- **Cause:** the macro decks are bound by device evaluations: about 62 ms a time point and 5
  Newton iterations a point through the accesses at tt (gear, reltol 1e-3), and in the 10 us
  clock stop at 105 C far more (11.6 a point over the leakage deck).
- **Measured** on a copy of the pattern deck cut at 140 ns (its first 25 accesses, signoff sim at
  tt, the lead's runs): gear 214 s (18,817 iterations, 3,633 points); trapezoidal 151 s (12,858);
  gear with reltol 2e-3 166 s, with trtol 20 152 s, with vntol 1e-5 200 s; trapezoidal with
  reltol 2e-3 90 s (8,202); gear at reltol 5e-4, the reference, 260 s. The Q edge of the read at
  k = 16 against the reference: +24 ps (gear), +70 ps (trapezoidal), +80 ps (gear, reltol 2e-3),
  +162 ps (trapezoidal, reltol 2e-3). On the leakage deck cut to a 1 us stop at ff 105 C:
  trapezoidal 344 s (42,028 iterations); with rshunt 1e12 361 s, cshunt 1e-17 361 s, abstol 1e-9
  341 s, bypass=0 671 s, vntol 1e-5 244 s (25,056), standby_ua the same within 0.05 % in all.
- **Fix:** trapezoidal integration in the pattern and ripple decks (pattern_check.inc): 128 bits
  and q_hold_ok at the five corners in both (signoff sim, the lead's runs: pattern 447-790 s,
  ripple 385-722 s a corner on a shared machine, against 842-1201 s in the CI run). vntol = 1e-5
  in the standby and leakage decks: standby 64 bits at the five corners, 416-595 s a corner;
  the whole leakage deck at ff 105 C in 613 s, 5.96 uA (it had not finished in 28 minutes). The
  benches that measure splits and times (steps, trim, col, energy) keep gear at reltol 1e-3.
- **Not kept:** reltol 2e-3 with trapezoidal integration in the pattern and ripple decks: whole
  words read wrong at tt and fs (pattern 96 and 94 bits, ripple 96 and 92; 128 at ss, ff and sf;
  signoff sim, the lead's runs): at tt the misses were k = 38 and the pass-2 reads of column
  groups 1 and 3 (k = 67, 69, 71, 73, 75, 77, 81), each with all four bits wrong. A copy that
  saved the access of k = 67 (row 3, group 3) at tt showed the cell written right at k = 51 and
  no access at k = 67 at all: CLK rose, but neither WL3, SEL3 nor SAE moved. A second copy that
  saved rt_ctrl's nodes: at that edge TQ rose and the end of its six-cell delay chain, TQD6,
  rose with it (0.37 V 0.2 ns after CLKB's edge, 1.61 V 0.2 ns later), where at the edge before,
  on TQ's fall, TQD6 followed 0.6 ns later as it should; so TXN's pulse was 0.3 ns wide and
  reached only 0.61 V, and ACT rose to 0.75 V and fell back. A time step that spans the whole
  chain lets an implicit integrator settle it in one step: a solver artifact that the looser
  tolerance allowed, not a delay the cells have. With reltol 1e-3 every access starts at the
  five corners.
- **Not kept either:** a 100 ps bound on the step of the steps and trim benches (from 20 ps): it
  moved the figures far more than the tolerances above did (trim.access_ns at ss 4.037 against
  3.977 ns, over the limit; steps.dr18_mv at tt 13.3 against 3.3 mV; signoff sim trim at the
  five corners and steps at four, the ff run ended by the machine's memory, the lead's runs
  against the CI run of 2a120c7), so those benches keep
  20 ps. The access at ss meets its limit by 23 ps, about what gear at reltol 1e-3 and 5e-4
  differ by on a read's Q edge (24 ps at tt, above).
- **Fix, second part:** the sixteen opening writes of the pattern's sequence (a fifth of the
  pattern and ripple runs, a third of the standby run's accesses) give way to an initial
  condition on the sixteen words' cells, a 0.4 V lead of the node that is to be high, which the
  supply ramp resolves; the benches count the cells found in that state before the first write
  (init_ok, 64) and give bits_ok = 0 if any is not, for then a write might not flip its cell.
  The pattern at the five corners: 128 bits, init_ok 64, 344-587 s a corner; ripple the same,
  348-615 s; standby 64 bits, 334-690 s; leakage 5.96 uA in 619 s (signoff sim, the lead's runs).
- **Still over:** the CI run of da0abe7 with all of the above took 225.4 CPU-minutes (user
  13,340 s + sys 186 s) and 36 min 56 s on 8 cores. By the runs' own wall time pattern 22 %,
  ripple 21 %, standby 15 %, trim 14 %, steps 13 %, leakage 6 %, power_up 4 %.
- **Fix, third part:** the standby bench (and the leakage deck, which shares its sequence,
  scripts/stim.py standby) starts with the sixteen words holding pass 1 of the pattern from the
  initial condition, reads one word, stops the clock and reads the sixteen back: 17 accesses
  against 34; the writes are the pattern bench's to show. vntol = 1e-5 in the pattern and ripple
  decks too (the cut copy at tt: 132 s against 151 s, the read's Q edge within 2 ps),
  trapezoidal integration with vntol = 1e-5 in the power_up deck, and a 5 ns bound on the
  standby bench's step (from 2 ns; at tt 206 s against 265 s, 249 s with 10 ns). In the lead's
  runs: pattern 128 bits and ripple 128 at the five corners, standby 64 bits in 175-262 s a
  corner, power_up 12 bits, leakage 5.81 uA in 113 s. xmu = 0.45 (damped trapezoidal steps) did
  not help: 141 s on the cut pattern copy, 227 s on the cut leakage copy.
- **Result:** the CI run of ad5e3cd took 175.1 CPU-minutes (user 10,362 s + sys 147 s) and 25 min
  26 s on 8 cores, with the same figures as the run of 2a120c7 in every bench that measures
  splits and times, and 128, 128, 64 and 12 bits in pattern, ripple, standby and power_up at the
  five corners.

## The drawn cell (the cell helper's DRC lessons)
- poly.4/poly.7: the pull-down's wider diffusion jogged over the access gate's endcap: 0.325 um
  between the gates, cell height 2.21 -> 2.26 um.
- diff/tap.3 and psd.5b/nsd.5b: taps beside the source contacts and butted taps: free-standing
  taps 0.27 um from each diffusion.
- psdm.1: the pull-ups' p+ implants 0.22 um apart: one p+ bridge.

## The drawn sense amplifier (the SA helper's runs)
- A one-row common-centroid core gave +26 mV of offset without mismatch on the extraction
  (0.19 mV on the schematic): ON held the chain's end regions and dummies, and SAE coupled
  0.53 fF more to one output. Fix: a core mirror-symmetric with the A and B nets exchanged, built
  from cross-quads (0.43 mV at tt).
- The first drawn SA was 2.3 times slower than the schematic (SAE to Q 1.02 ns at tt) and
  decided wrong after a read at ss and sf: 148 fF of wiring, the 0.42 um resets and SAE delay
  chain could not reset ON/OP in time. Fix: resets 1.0 um, a faster delay chain, tails 3/0.5 and
  4/0.15, larger SN/RN and Q driver: SAE to Q 0.70 ns at ss, every read right at five corners,
  offset 7.31 mV over 30 samples (8.64 over 300) at tt on the extraction.
- PREB's track across the core coupled 0.19 fF into DLB against 0.04 into DL: 10.6 mV of
  split before each read. Fix: the track runs only from the gate contact to its jumper.
- Contacts snapped one by one to the grid came out 0.165 um apart (licon.2, mcon.2); short
  metal stubs between pads left notches (m1.2, m2.2).

## The drawn read column (the column helper's runs)
- On the extraction C_col is about 2.5 times the schematic's (39 against 15 fF at tt) and RBL
  carries about 40 fF of wire: the trim step fell to 25-34 mV. Fix: the trim load re-sized on the
  extraction (units 8.6/1.05 and 8.6/1.16 um, transmission gates 8.8/15.4/22 um): least step
  47.8-82.3 mV at five corners (signoff run signoff/rt_col.toml).
- PREB ran 0.9 um beside DL: 1.39 fF into DL against 0.18 into DLB, about 90 mV of split before
  each read. Fix: PREB moved 2 um away.
- BLB15 beside RBL took 0.89 fF from it: a VSS shield between the columns (0.23 fF).
- col.sp measured capacitance from VDD while PREB's kick held the lines 64-158 mV above it, so
  C_DL came out negative: it now takes the slope between two crossings after the source starts.

## The trim state machine's fall-edge outputs missed the half cycle at the slow corner
- The first rt_trim.sv registered CEN, WEN, A, D and TRIM on CLK's fall, so the macro's inputs
  changed half a cycle from its sampling edge, as the macro benches drive them. Through the flow
  (`signoff sim signoff/sram.toml flow --corner tt`) the setup slack at ss_n40C_1v60 was
  -0.59 ns: the fall flop's clock-to-Q (dfrtn_1, 1.10 ns; the kit has no larger negative-edge
  flop with reset), a buf_6 for the 14-way select of the user port's mux (0.42), the mux (0.34)
  and the output buffer (0.39), 2.25 ns against 1.66 (2.5 ns less the falling edge's 0.09 ns
  of extra latency, 0.15 ns of uncertainty and the macro's 0.6 ns setup window). The mux ahead
  of the fall registers: -0.27 ns (the state decode and a 0.75 ns mux2 in the half cycle).
  Fix: CEN, WEN, A and D decoded from the rising-edge state and muxed with the user's port, a
  whole cycle of setup, hold met by the logic's clock-to-output against the macro's 0.3 ns
  window; TRIM (no flop samples it) and the busy flag stay on the fall. Slack then +0.130 /
  +0.258 ns (setup / hold) at the slow corner and +0.680 / +0.103 at the fast one.
- The first guess of the macro's input window (setup 1.0, hold 0.5 ns) gave -1.02 ns of setup
  slack at ss: a guess, not the macro. Fix: rt_ctrl's input cells timed alone
  (flow/macro_inputs.tcl: setup 0.14-0.33 ns and hold 0.18 ns at ss, 0.03-0.10 / 0.07 ns at
  ff); the SDC takes 0.6 / 0.3 ns.
- TRIM constrained like a sampled input: -0.005 ns (TRIM bits reset to 1 map to dfstp_1 behind
  a clock inverter, 1.29 ns clock-to-Q). TRIM feeds no flop: it must be steady by the edge of the
  access that uses it (max 0), which leaves CLK to RWL (1.0 ns at tt, 1.6 at ss) as margin.
- OpenROAD's check_setup printed nothing into a Tcl variable and returned 1 both clean and with
  a planted false path: flow/sta.tcl counts the endpoints with no setup or hold check itself.
- A relative KLayout report name landed beside the GDS: flow/run.sh passes absolute paths.
- Magic's DRC of the flow's GDS reported 38 licon.8a items, all inside dfrtp_1 instances of the
  merged GDS; the cell alone shows none. The cause was not found: the flow counts the router's
  and KLayout's DRC only.

## The state machine's own bench
- A user write held on the port during a search first used A = 63, the search's own word 3, so
  a case failed falsely: a bench error. Fix: A = 40, none of the search's words.
- Unbounded waits hung under a broken state machine and ended in the time-out with no summary
  line (a crash, not a catch): every wait is bounded by 100 cycles.
- The monitor's counters were cleared inside a fork, racing the start pulses, and checks sampled
  on the falling edge where busy and TRIM change: counters cleared before the fork, outputs
  sampled a quarter period after the fall.
- After CEN, WEN, A and D moved to the rising edge, the model's 1 ns hold window failed every
  case (zero-delay outputs change at the edge): the bench now gives the state machine's outputs
  the synthesised logic's clock-to-output (0.4 ns) and the model the SDC's 0.3 ns hold window;
  the reset case then counted the reset's TRIM change 0.4 ns later than it looked (fixed).

## The trim bench with the state machine in the loop (d_cosim)
- ngspice cuts trtol from 7 to 1 when XSPICE devices are present. With `set xtrtol=7` the timed
  read at tt (the first version of the deck) took 4 min 23 s against 5 min 48 s, but split
  342/227 mV (BL/DL) against 375/265 at trtol 1, and the access was 34 ps shorter; the
  .control search before, without XSPICE devices at trtol 7, gave 373/263 (CI run of ad5e3cd).
  Kept at 1.
- In .control, '<' and '>' are output redirects ('ambiguous output redirect', the run void):
  lt and gt. A measure at the last time point is out of its interval: 1 ps before it.
- A 50 ps step bound in place of 20 ps at ss: access 3.896 against 3.873 ns, split 376/230
  against 351/214 mV, and only 12 s less: 20 ps kept.
- The search's first read could find Q already holding what it expects (Q after the ramp is
  unknown): the host reads word 0 first, which holds the inverse.
- The first deck wrote the four words' inverse through the user port (four accesses) and timed
  six accesses after the search (26.5 periods at tt, 6 min 24 s): the words now start from an
  initial condition that the ramp resolves (init_ok, as the pattern benches), and the timed read
  is four accesses on the search's own word 3 (21.5 periods; 4 min 37 s at ss).
- At trtol 1 the trim bench took 4 min 53 s at tt and 4 min 37 s at ss. With xtrtol = 3 (kept):
  3 min 45 s at both, access 2.6249 against 2.6175 ns at tt and 3.8785 against 3.8768 ns at ss,
  split 375.8/258.1 against 376.1/258.7 mV at tt and 342.1/200.9 against 344.2/202.5 at ss
  (signoff sim signoff/sram.toml trim --samples 0, copies of the deck at each tolerance).

## The model of the replica equation (model/; signoff sim signoff/sram.toml model, each corner)
- The first-order equation (constant capacitances, constant currents) missed the extracted
  column's split by 31-87 mV over the corners, mostly at code 0 and at the high codes: RWL's edge
  pushes 62-83 fC into RBL (up to 0.5 V above its precharged level at code 0), which the
  equation leaves out. Fix: the measured kick and the currents at each line's own level.
- C_col taken at the cell's own current with the bitline as one node: 7 mV off at code 0 at tt;
  DL lags BL through the mux (38 mV on DL against 121 mV on BL at code 0). Fix: bitline and data
  line as two nodes, Cbit(v), C_DL(u) and the mux leg's DC table.
- The reference line left uncoupled: BLB15 falls 0.04-0.06 V per volt of BL15 and 0.008-0.014 V
  per volt of RBL; leaving it out cost up to 52 mV at tt, code 7. Fix: the coupling ratios from
  the same ramps.
- The capacitance profile taken from the ramp's turn-on read 227 fF against 100 fF at code 0:
  it now starts 20 ps after the current source turns on.
- The cell flipped in the DC sweep at ff (BL held 0.3 V above VDD, wordline fully on): every
  later point read 8.5 uA, a 478 mV error. Fix: row 15's QB held at VDD, as its pull-up holds
  it in a read.
- Each trim load modelled behind its switch (its DC table and the load's own charge over swing):
  worse (sf 100 mV, tt 27 mV), since the switches' channel charge is counted on neither node;
  reverted. Still open: 18.5 mV at ff (code 7) and 55.2 mV at sf (code 6) against 15; at the high
  codes the switches' lag follows RBL's own path (at sf bit 0's switch is about 40 kOhm near the
  trip), which a capacitance from a constant-current ramp does not follow.
- With the project's bypass=1 the model's slow charge-over-swing ramp (0.1 mV/ps) read C_RBL(0)
  as 111.7 fF against 100.5 fF without it (tt): a bypassed device keeps its old charge. The
  model's decks set bypass=0 (the reference reads moved 1-5 mV). benches/col.sp, which runs with
  bypass=1 at its own currents, printed C_RBL0 97.5-107.8 fF and dC 88.9-94.8 fF at the five
  corners in rt_col's own sign-off (the CI run of 98887ce), within about 7 % of the model's.

## Standby leakage 5.81 uA against 1.0 at ff, 105 C (stretch; signoff sim signoff/sram.toml leakage)
Where it goes (the leakage bench's ammeter groups, and each block alone at ff, 105 C, 1.98 V with
its standby biases, a 0 V ammeter on every device terminal, a 20 us transient from .ic): slices
3.41 uA, read column 2.01, control 0.37; cells and NMOS negligible. Cause: pfet_01v8 at L = 0.15
off with the whole supply across it leaks 116 nA/um there (3.6 at L = 0.18, 0.36 for
pfet_01v8_hvt at 0.15, 0.105 for nfet_01v8). Per sense amplifier 0.94-1.52 uA: SN/RN pull-ups
333 nA each, the Q driver's PMOS 582 nA when Q = 0, the output latch's PMOS stack 236, XS3 36;
the replica detector's stages 1 and 3 167 nA each and their copy in rt_ctrl the same; each trim
inverter with its bit at 1 75 nA; the write driver's D inverter 76 nA when D = 1. The attempts
edit those devices in the netlist that signoff generates (the extraction's wires as drawn for the
old sizes; unchanged, the edit reproduces 5.8088 uA and the trim bench's 3.8785 ns at ss), since
the bench with rt_sa and rt_col as schematics had not finished after 28 and 32 minutes (against
1 min 49 s on the extraction; cause not found). None is kept in this issue: each needs rt_sa and
rt_col re-drawn with the hvt implant (layout/rt_sa.py then drew no hvtp layer, and rt_col.py
drew its PMOS as pfet_01v8), which the issue that re-sizes the amplifier takes. (It did:
layout/rt_sa.py now draws hvtp where the netlist asks; its hvt sets were measured and not taken,
the note on the re-sized amplifier below.)
- Attempt 1: every PMOS that is off in standby in pfet_01v8_hvt, same size (rt_sa XIA1, XIB1,
  XD1, XLA1/2, XLB1/2, XS3; rt_wdrv XDBP, XWBP; the replica's XDP, XOP, XIP0-2; rt_ctrl's copy
  XCD1P, XCD3P): 0.078 uA, but the access at ss 4.181 ns (+302 ps: SAE +191, SAE to Q +116) and
  the cycle shortfall 334 mV. hvt drives 64 % of the standard PMOS at ss. Not kept.
- Attempt 2: the same devices as pfet_01v8 at L = 0.18: 0.240 uA, access 4.082 ns at ss (74 %
  of the drive). Not kept.
- Attempt 3: attempt 1 with the read path's devices 1.5 times wider: 0.079 uA, access 4.018 ns
  at ss; the hvt detector and its copy still cost 98 ps of SAE. Not kept.
- Attempt 4 (a candidate): attempt 3's sense-amplifier changes, hvt on the write driver's two
  inverters and the trim inverters, the detector and its copy left standard: 0.745 uA, access
  3.926 ns at ss (+48 ps), split 201 mV, shortfall unchanged; trim at sf 3.412 ns; pattern at tt
  128 bits. Not run: offset, steps, trim at tt, ff and fs, ripple, power_up, energy, DRC and LVS.
  Putting the detector's two PMOS and their copy at L = 0.18 would take about 0.64 uA more (not
  tried).
- The model bench's DC deck took 14 minutes at ff (939 CPU-s for the bench against 102-124 at
  the other corners). Cause: under the sign-off's `ngbehavior=hsa`, every DC point of the
  extracted column at ff, -40 C fell back to dynamic gmin stepping (about 0.15 s a point); the
  same sweep without hsa took 4 s. Fix: the current tables from slow triangular ramps in one
  transient (200 ns down and up, each point the mean of the two, which cancels C dV/dt; one
  triangle per wordline level), and the detector's trip from a DC sweep over a window that a
  ramp finds: 66-80 CPU-s a corner, split_err_mv within 0.25 mV of the DC tables' (the tables
  within 0.5 uA). A trip from the ramp alone was 0.65 mV off at sf (the crossings 12.6 mV
  apart), moving sf's error to 56.4 mV: not kept. Faster ramps (2 and 10 ns) left 10 and 3 uA of
  residual near the trip. The ramps and reads decks set `save` before `reset`, which drops it:
  about 1,130 vectors, 140 MB of raw files a run; `save` now follows `reset`.
- The trim bench did not finish at fs within signoff's 30 minutes (CI run of 1054e02, a clean
  clone): the first 7.5 ns alone took 168-208 s, about 30 Newton iterations a time point. Cause:
  the macro's inputs were B sources, V = v(x) * v(vdd) (0/1 V bridge levels scaled by the
  supply's node, so that no input stood above the ramping supply); with plain sources the same
  7.5 ns took 1,366 iterations and 17 s (with and without the .ic on the words, the XSPICE devices
  and the INITOK source, each removed in turn, it stayed slow). Fix: the bridges drive the
  supply's level, and the four inputs that are high from reset take a series PWL from -VDD to 0
  over the ramp.
- The planted replica fault was not caught in two CI runs (1054e02, 98887ce): 'the command
  exited with 1 and did not print' its text, and its log was empty. Cause: signoff runs a fault's
  command under bash -e, and the faulted trim bench's rows fail, so the nested `signoff sim`
  exits 1 and the shell stopped before figure.py could print trim.fail (the same command by
  hand, outside bash -e, printed 'trim.fail: 1, not 0'). Fix: the sim's status is ignored
  (`|| true`) and figure.py decides: a missing figure is still its exit 1 without the text.
- CI's CPU time of 98887ce was 205.3 minutes against the 200 budget (the fault's search about 14
  and its clean run about 4 of them). The host now reads word 0 and starts the search on one
  edge, and starts the timed read on the edge on which it sees done: 19.5 periods in place of
  21.5 at a passing search. The CI run of d4c7ca2 (the fault's command mended too): 188.8
  CPU-minutes (user 11,199 s + sys 126 s), 37 min 26 s on 8 cores, faults 3 of 3 caught.
- A rewrite of rt_trim.sv with the same logic (the busy flag's D taken from the mux's select,
  s_busy, in place of its own copy of state != S_IDLE) moved the flow's setup slack at the slow
  corner from +0.130 to -0.045 ns (`signoff sim signoff/sram.toml flow --corner tt`): synthesis
  and placement changed, 671 cells against 679. Not kept. The slow corner's setup margin is
  about 0.1 ns and follows such changes; the flow's repair aims only 0.1 ns past zero.

## The access started through a toggle flop: CLK to RWL 1.53 ns at ss (DR28)
- **What failed:** the review of the drawn column: CLK to RWL 1.53 ns at ss against the revised
  1.1 ns budget; the toggle flop's clock-to-Q alone is 0.41 ns after its clock buffer at ss
  (a scratch deck of a clkbuf_8 and a dfxtp_1 into 6 fF), and RWL then went through ACTWN, ACTWR,
  a copy of the gated predecoder and three driver stages.
- **Cause:** every stage from the clock to RWL was in series with the flops' clock-to-Q.
- **Fix:** ACT is set by a pulse NAND3(CLKB, ENL, CLKDN) two gates after the clock buffer (ENL:
  not CEN caught by a latch open while CLK is low); RWL = NOR(RDONE, ACTN) through a wordline
  driver's three stages. The address flops settle behind the copy of the detector in the
  wordline's lead, and WE waits for the wordline enable (DR15). CLK to RWL 0.849 ns at ss
  (steps on the extracted column, the CI run of c3c3344).

## SEL from a NOR3 rose after the wordline at ss
- **What failed:** with SEL = NOR3(decoded column low, enable low, SAE) (one gate, so that SEL
  falls one gate after SAE), SEL rose 1.40 ns after CLK at ss when enabled from ACTW and 1.19 ns
  when enabled from PREB, against WL15 at 1.37 and 1.33 ns (the same scratch copy at ss): DL split
  391 mV against BL's 615 at SAE.
- **Cause:** the nor3_2's rise runs through three PMOS in series, about 0.45 ns at ss, -40 C.
- **Fix:** SELB = NAND3(decoded column, PREB, SAEN) and SEL its inverter: SEL rises 0.26 ns after
  PREB at ss, and falls three gates after SAE.

## The kit's delay cells took 0.30 pJ a cycle in the start pulse
- **What failed:** the clock line's share of the read energy (the same scratch copy with an ammeter on
  each group of rt_ctrl): 0.30 pJ in the CEN latch, five dlymetal6s2s cells, an inverter and the
  pulse NAND3, out of 0.79 pJ, at tt; both clock edges run through the delay.
- **Fix:** five own inverters, two of them with L=0.5 (0.06 pJ). With L=1.0 the pulse was 0.81
  ns at tt and 1.31 ns at ss, long against the quickest access; with L=0.5 0.41 ns at tt and
  0.28 at ff. The same four-inverter delay replaces four delay cells in ACTWD.

## The re-sized amplifier: drawn wire set its speed and energy (DR23)
- **What failed:** the old five-row generator at the smaller sizes: SAE to Q 2.5 ns and wrong
  reads at ss on the extraction (sa_timing on the extraction); 15 fF of wire on ON/OP and 10 fF
  on SN/RN and SAE against the smaller devices.
- **Fix:** the SAE delay (SAEB, SAED and the strong tail) and the X1/X2 resets removed, one tail
  on SAE; four rows; sizes re-chosen on the extraction. SAE to Q 0.550 ns at ss extracted (0.302
  on the schematic), 0.44 pJ a read at tt extracted (0.23 on the schematic): half of each is wire
  (ON/OP about 12.5 fF each, SAE 11, SN 8.5, QLB 8.2, QL 6.4). Not met: the 0.5 ns step budget at
  ss and the energy line; a compact hand placement is the next step. A four-row variant with
  every device centred was LVS and DRC clean but slower (0.671 ns).
- **Seen on the way:** the standby bench's output latch sat balanced at QL = QLB = 0.8 V (47 uA
  at ss): `.nodeset` on the latch in each state, a second instance for the Q = 0 state; i(vddl)
  was missing because the transient's save list held for the operating point (an explicit save
  before it); a centred variant shorted QL to VSS through an edge VSS strap (DRC clean, LVS
  caught it); a scratch script that ran layout/rt_sa.py as a module overwrote the shared GDS with
  that variant for four minutes (rebuilt from layout/rt_sa.py, the extraction identical to the
  final runs).
- **hvt (standby leakage, stretch):** on an earlier sizing, hvt on the latch pfets, the Q pfet
  and the inverter pfets took the amplifier's standby current at ff 105 C from 1.07 uA to 0.92,
  0.61 and 0.32 uA for 0, +50 and +80 ps of SAE to Q at ss; all seven 2 nA for +131 ps: not
  taken. layout/rt_sa.py draws hvt where the netlist asks for it.

## The replica re-dimensioned (DR24-DR26)
- **Wells:** the replica's n-well was merged with rt_pre's and the mux's, which tied VDDR to VDD
  when the supplies were split: the replica's periphery moved 1.27 um right [nwell.2a]; a lone
  metal-3 pad left on XPRE's moved drain [m3.6] was removed by stopping that via stack at metal 2.
- **Detector and switches:** a skewed pfet_01v8 first stage with pfet_01v8 switches tripped 0.4-0.6
  V late at ss and sf, below the switches' threshold: the loads dropped off, dC 19 fF and a step
  of 35.6 mV. Fix: an lvt pfet in the detector's first stage and lvt switches.
- **Feedback into the pull-downs (RDONEB):** it arrived after RBL had fallen 0.6 V below the trip
  and left the storage nodes floating, so RBL still reached -0.6 to -0.8 V: removed; the
  pull-downs' gates are tied to VDD and RWL's end (at RDONE, rt_rowdec) stops the replica.
- **Equal load units:** the step from code 3 to 4 was the least at every corner (29.9 mV at fs):
  bit 2's units L = 1.22 (1.16 gave 39.4 mV at fs, 1.22 gives 47.8 mV).
- **Precharge:** 6 um left RBL 38-79 mV short at the next edge in col; 8 um left 29 mV at ss in
  the macro's timed read at code 5 (trim at ss): 16 um.
- **Spines:** the left spines placed from the amplifier's origin touched its metal 3, which
  sticks 0.53 um out of its box (SN shorted to VSS in LVS): placed from the drawn outline.
- **Not met:** C_RBL0 43-45 fF on the extraction (budget 35): split(0) over 80 mV at tt and ff;
  split(7) over 600 mV at tt, ff and sf (Vsw spreads 1.6 times over the corners, least at fs,
  where the steps must still hold 45 mV); RBL is not stopped within 150 mV of its trip (its
  slope is Vsw/split times the bitline's, about 11 mV/ps at code 0: a stop within about 10 ps,
  which no gate path gives; RWL's fall leaves RBL near -0.6 V); R_on dC 57-110 ps at tt against
  a fifth of a code's window step (switches 4-6 times wider would add 10-20 fF to RBL).

## A load on the copy's first stage centred t_res at tt and cost a bit under ripple at ss
- **What failed:** with the new detector copied stage for stage into the wordline's lead, t_res
  ran from +32 ps at code 0 to +107 at code 7 at tt and split(0) was 170 mV (steps on the
  extraction). A gate load on the copy's first stage (nfet W=2 L=1, about 17 fF) centred tt
  (-45..+30 ps, split(0) 95 mV) but moved ss to -92..-10 ps: the wordline rose 0.48 ns after
  RBL's trip at code 0, codes 0-2 read wrong at ss and sf in steps, and ripple at ss read 127 of
  128 bits (read 58, bit 3; the CI run of 6a41702). Half that load (W=1) still read 127 at ss.
- **Cause:** the load slows the copy more at ss (-40 C, 1.62 V) than at tt; the detector's own
  delay on RBL's ramp does not scale the same way, so no single load centres every corner.
- **Fix:** no load: ripple 128 bits at all five corners in the CI run of c3c3344. t_res stays
  pending (43-145 ps there), and read_history rose to 11.20 mV at fs and 14.05 at sf (9.98 and
  7.49 with the load): pending.

## The B word (BL15 falling) splits about 100 mV less than the A word
- **What was seen:** steps prints ab_mv, the largest difference of the two words' splits at one
  code: 54-117 mV at the five corners in the CI run of 6a41702 (61-112 mV before this issue).
  With the wordline late at ss (above) the B word read wrong at codes 0-2 while the A word's
  split was 73-218 mV. Not analysed further in this issue; the trim's search reads both words.

## Steps left RBL 10-13 mV short after a trim code change
- **What failed:** cycle_closes at tt and fs, RBL at the edge of the read after a code change
  that switches a load in (steps changes TRIM 0.5 ns before that edge).
- **Cause:** the PMOS switch's channel forms when its gate falls and takes its charge from RBL
  and the load (about 36 fF of channel on bit 2's 12 um switch); the precharge has 0.5 ns to
  restore it.
- **Left:** the timed read, with no code change, closes within 1.8 mV at ss (trim bench); the
  trim state machine sets TRIM 2.5 periods before the next read. A dummy switch that cancels the
  channel charge, or a wider precharge, is not built; cycle_closes stays pending.

## The read energy after the re-dimensioned read path: 6.02 pJ against 3.0
- **What failed:** energy at tt, the CI run of c3c3344: 6.02 pJ (9.34 before), by the budget's
  lines: amplifiers, Q and SAE 2.20 (0.45), replica 0.76 (0.25), RWL 0.49 (0.25), decode and
  wordlines 0.64 (0.45), columns 0.71 (0.35), clock, flops and latches 0.61 (0.3), PREB and SEL
  0.61 (0.15).
- **Cause:** the four drawn amplifiers take 1.76 pJ (0.44 each on the extraction, 0.23 on the
  schematic: their wire); the bitlines still swing 0.4-1.2 V, because the wordline falls about
  0.3 ns after SAE and a column without its data line falls twice as fast once SEL is off; PREB
  drives about 0.12 pF; RBL swings from VDD to -0.6 V.
- **Left:** pending. The limit needs the amplifier near a fifth of its drawn energy (a compact
  hand placement, smaller devices at the offset budget's 12 mV), the wordline ended earlier and
  RBL stopped near its trip.

## The amplifier's reset did not finish within the cycle at ss
- **What failed:** with fixed mismatch seeds at ss (1.62 V, -40 C) and code 3, a trimmed part
  read wrong: one amplifier returned its previous output on reads that should change it, with
  190 mV on its data lines (the sixteen-word pattern and back-to-back reads of two complementary
  words, from the report on the amplifier's reset). Without mismatch, ss read wrong the same way
  at codes 0 and 1, which the trim search at ss had taken for a split shortfall.
- **Cause:** a decision leaves one output, both X nodes and T at 0 V. Only ON and OP had resets
  (0.5/0.15), so the losing output also charged its X node through the latch nfet and T through
  the pair; at ss it came back to within 20 mV of VDD 3.37 ns after SAE's fall, against a
  3.36 ns window to the next SAE rise, and each decision started up to 49 mV (94 with
  mismatch) toward the last one (altread at ss on the amplifier before the fix, without mismatch
  and with 4 fixed seeds: reset_ns, onop_mv; sa_reset would fail there). In that run every bit
  still read right: this bench's mismatch draws are not the report's, whose deck differs. The
  offset bench starts each decision from rest and the macro ran with mismatch only at tt, so no
  bench saw it.
- **Fix:** ON, OP, X1 and X2 each reset by a 1.0/0.15 pfet on SAE low (the X resets in the
  precharge row, mirror images). Back within 20 mV 1.15 ns after SAE's fall at ss, ON and OP
  within 1.7 mV of each other at SAE's rise; X resets of 0.5 um took 1.26 ns and left 13 mV
  between X1 and X2, all four at 0.5 um 2.15 ns (altread at ss, scratch copies). The altread
  bench and the rows sa_history and sa_reset (ss, 4 fixed seeds) now run in CI. The same reset
  brought read_history (DR18) within 10 mV at every corner (5.79 mV at most, fs; 14.05 at sf
  before), and the trim search at ss and sf now passes code 0 and latches 3 (it latched 4).
- **Cost:** SAE's load 26 fF drawn for each amplifier (21 before), 0.47 pJ a read at tt (0.44);
  the X nodes' rise lifts DL and DLB by 131 mV above VDD at ss and 213 at ff (sa_timing
  dl_over_mv; 49 and about 55 before), common to both and back to VDD before the next read
  (dl_rest_mv). In the macro (CI run of e323976 against that of c3c3344): read energy 6.22 pJ
  (6.02), the trip to SAE 0.78 ns at ss (0.74) and SAE to Q 0.58 (0.53), split(0) 124-200 mV
  (113-165), t_res up to 169 ps (145), SAE up to 37 % of VDD during the supply ramp (30): all
  pending rows before, still pending.

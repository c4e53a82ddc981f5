# model/: the replica equation, offset, ripple and read failure

A command bench (`signoff/sram.toml`, bench `model`, rows `model_split` and `read_fail`):

    signoff sim signoff/sram.toml model --corner tt --out build/model-run-tt
    make model CORNER=tt

It runs once a corner on rt_col's extraction ($SIGNOFF_NETLIST) with the corner's models
($SIGNOFF_HEADER), in seven ngspice decks, and prints each term, the model's and the column's own
split at every code, `split_err_mv` and `pfail_ppm`. Every number it uses comes from a
simulation it makes at that corner, from the kit's own mismatch parameters, or from the named
offset run below; none is fitted to the split it is compared with.

| file | what |
|---|---|
| `bench.py` | the bench: runs the decks, builds the model, prints the figures |
| `column.py` | the decks on the extracted column (the detector's DC transfer, DC currents on slow ramps, charge over swing, the wordlines' kick, the reference reads) |
| `replica.py` | the replica equation, first order and integrated on each line's own level |
| `spread.py` | Pelgrom from the kit's `sw_mm_vth0_*` and each device's `delvto`; P_fail |
| `ripple.py` | the ripple's split term and common-mode term |
| `spice.py` | running ngspice, reading its raw files; any failure stops the bench non-zero |

## The equation and its terms

First order (architecture, replica timing):

    split(code) = Vsw C_RBL(code) / (k C_col) + Icell t_res / C_col

| term | from |
|---|---|
| Vsw = VDD - V_trip | the detector's DC transfer: RBL held, V_trip where RDONE crosses VDD/2 (a DC sweep in 2 mV steps over the window that a ramp of RBL down and up brackets) |
| k | the netlist: devices with their gate on RWL and a terminal on RBL |
| C_RBL(code) | charge over swing, RBL from 50 mV below its precharged level to V_trip, 25 uA a code step |
| Cbit, C_DL, C_col | charge over swing, 10 uA from BL15 between 20 and 120 mV below its precharged level, column 15 not selected (Cbit) and selected (C_col) |
| Icell | row 15's cell at BL15 = VDD, WL15 = VDD (DC) |
| t_res | 0: in this bench WL15 and RWL rise together (50 ps edges), in the model and in the reference |

The first-order equation misses the column by 31-87 mV over the corners (`split_eq_err_mv`),
mostly at code 0 and at the high codes. What the model adds, each from its own simulation:

- each line's current at its own level and at each wordline level during the edge, I(v, w)
  (DC tables, taken on slow triangular ramps of each line's held source, 200 ns each way, the
  mean of the falling and the rising ramp, in which the line's own C dv/dt cancels; the replica
  cells' pull-down gate tied to VDD in rt_replica, row 15's QB held at VDD as
  its pull-up holds it);
- the wordlines' kick: RWL's edge pushes 62-83 fC into RBL (it rises up to 0.5 V above its
  precharged level at code 0), WL15's 1.8-2.4 fC into BL15; measured with each line held at its
  precharged level, less its DC current;
- the bitline and its data line as two nodes through the selected mux leg (the leg's DC current
  I_mux(v_BL, v_DL)), with Cbit(v) and C_DL(u) over the whole swing: at speed DL lags BL (38 mV
  on DL against 121 mV on BL at code 0, tt);
- RBL's capacitance C_RBL(code, v) by charge over swing at the k replica cells' own current,
  which carries the trim switches' lag at that rate (C_RBL(1) 164 fF at speed against 200 fF
  slowly at tt; 136 against 193 at sf);
- the reference line's pull through its coupling to the falling lines beside it: BLB15 falls
  0.04-0.06 V per volt of BL15 and 0.008-0.014 V per volt of RBL (the same ramps).

Then split(code) = BLB_eff - BL15 when RBL reaches V_trip (`replica.py` has the equations).

## Offset, spreads, ripple, P_fail (at the trimmed code 3)

- Offset: Pelgrom on the amplifier's input pair as drawn (two fingers of 2/0.3 a side, read
  from the netlist; kit: sw_mm_vth0 3.356 mV um times the nfet's size factor): 6.20 mV (the
  model's offset_pelgrom_mv). The offset bench gives 9.157 mV (the row sa_offset of `signoff run
  signoff/sram.toml`, 30 samples at tt on the extracted rt_sa, the CI run of 6a41702): the latch
  and the other StrongARM devices carry the rest. P_fail takes the larger, 9.157 mV, at every
  corner (the kit's mismatch constants do not change with the corner; the gains do, and
  are not simulated here).
- Cell spread: sigma_Vt of the access device (0.42/1.5: 7.37 mV) times its dI/dw / I from the DC
  table: 0.8-1.2 % of the split. Replica: the k cells average (/ sqrt(k)) and the detector's trip
  moves by half of its first stage's nfet and pfet shifts (an assumption for a balanced stage,
  not simulated): 8.1 mV against Vsw.
- Ripple, 60 mV pp at 200 MHz: the split term (Vsw = VDD at the precharge's release less
  V_trip at RBL's trip, with dV_trip/dVDD from the detector's transfer at VDD +- 30 mV; worst
  phase) and the common-mode term (the floating lines against the supply at the trip).
- P_fail = erfc(mu / (sqrt 2 sigma)) / 2, mu = split(3) - ripple's split term, sigma^2 = offset^2
  + cell^2 + replica^2. The split is the bitline's at RBL's trip with t_res = 0; the macro's own
  t_res (steps bench) and the data line's lag are not in it.

## Figures

The model bench in the CI run of commit e323976 (`.ci/run`: `signoff run signoff/sram.toml`,
the row model_split at five corners; each corner's command.log), on the drawn column (K = 16,
PMOS-switched loads) with the amplifier's four resets; CPU: the bench's own count of ngspice's
time. P_fail takes the offset as 9.157 mV (model/bench.py: the offset row of the amplifier before
its X resets; the same run's offset row gives 7.22 mV, so P_fail is taken against a larger
offset than the amplifier's).

| corner | Vsw (V) | C_RBL0 / dC (fF) | Cbit / C_DL (fF) | Icell (uA) | split(0) / (3) / (7), model / column (mV) | split_err_mv | pfail_ppm | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.751 | 48.9 / 58.2 | 15.5 / 20.8 | 33.7 | 98 / 103, 286 / 284, 566 / 558 | 8.11 | 5e-166 | 72 |
| ss | 0.724 | 48.3 / 54.1 | 15.8 / 19.1 | 27.4 | 105 / 105, 269 / 267, 539 / 534 | 4.81 | 2e-141 | 69 |
| ff | 0.850 | 47.5 / 59.6 | 15.0 / 21.3 | 63.6 | 125 / 131, 349 / 340, 684 / 660 | **24.69** | 3e-245 | 68 |
| sf | 0.776 | 47.9 / 51.1 | 15.1 / 18.6 | 35.8 | 124 / 124, 289 / 287, 580 / 576 | 4.40 | 4e-164 | 68 |
| fs | 0.542 | 70.4 / 55.0 | 16.1 / 21.2 | 18.6 | 60 / 62, 200 / 201, 395 / 390 | 5.33 | 5e-79 | 62 |

model_split is met at tt, ss, sf and fs only against a column read with t_res = 0, at RBL's trip;
it is not shown at sense enable in the macro, where t_res is 63-169 ps (steps).

C_RBL0 at fs reads high: at 105 C the off switches leak into RBL against the probe's current.
With the column before (K = 32 and transmission-gate switches, the CI run of d4c7ca2)
split_err_mv was 7.97, 5.20, 18.57, 55.06 and 7.45 mV at tt, ss, ff, sf, fs.

## Not met, known limits

- ff: split_err_mv 25 mV over the 15 mV row (sf 55 mV and ff 18.6 mV on the column before this
  issue): at the high codes the trim switches' lag depends on RBL's path (the kick, then the
  fall), which a C(v) taken on a constant-current ramp does not follow. A model of each load
  behind its switch (the switch's DC table and the load's own charge over swing) was tried on
  the column before and was worse (sf 100 mV, tt 27 mV): the switches' channel charge sits on
  neither node's measured capacitance.
- The offset's gains beyond the input pair are not simulated; the offset bench's tt sigma stands
  in at every corner.

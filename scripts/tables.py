"""Sizing tables of ratiotimed-sram: turns what benches/tables.sp wrote into tables/*.csv.

Runs after each run of the deck (signoff's post), in the project root, with SIGNOFF_DIR (the
run folder), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. Standard library only.

Written for corner C:
  tables/gmid_nfet_01v8_C.csv, gmid_pfet_01v8_C.csv, gmid_pfet_01v8_hvt_C.csv
      W = 1 um, |VDS| = VDD/2, |VGS| 0..VDD in 25 mV steps (and VDD itself where it is off
      that grid), L = 0.15..1.5 um. PMOS values are
      magnitudes (|VGS|, |ID|, |VTH|). gm, gds and vth are the model's own at the operating
      point; cgg is the total gate capacitance (intrinsic, overlap, fringe) from a 1 MHz AC
      point, imag(Ig)/(2 pi f), with drain, source and body held.
  tables/fo4_C.csv
      unit inverter nfet W=0.42 and pfet W = ratio * 0.42, L = 0.15, in a chain where each stage
      is four times the last; delays at 50 %, edges 10-90 %, input capacitance of the unit from
      the charge into the measured stage over one full swing (Miller charge included).
  tables/cell_read_C.csv
      rt_cell storing 0 with WL = BLB = VDD: current out of BL, read-0 level V(Q), and V(QB);
      also bench copies with other access lengths. Fails if any cell does not hold its 0.
  tables/caps_C.csv
      per um of width, L = 0.15, ad = W*0.29, pd = 2*(W+0.29): drain junction capbd at
      |VDB| = VDD and overlap cgdo (model's values), the off drain's total from AC (junction,
      overlap and fringe, gate held at the source), the on gate's total at VDS = 0 and at
      |VDS| = VDD (AC).

Prints a few figures as `name = number`, and exits non-zero if a file is missing or unparsable,
a count is short, or a check fails.
"""

import math
import os
import sys

FAMILIES = ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"]
LENGTHS_UM = [0.15, 0.25, 0.5, 1.0, 1.5]
W_GMID_UM = 1.0  # the gm/ID devices' width in benches/tables.sp
VGS_STEP = 0.025
RATIOS = {1: "fo4_r1.txt", 2: "fo4_r2.txt", 3: "fo4_r3.txt"}
WN_UM = 0.42
UNITS_IN_MEASURED_STAGE = 1  # X2 of the FO4 bench is one unit inverter
CELL_INSTANCES = ["c", "l015", "l050", "l100", "l150"]


def fail(message):
    sys.exit(f"tables.py: {message}")


def numbers(words, path, count):
    if len(words) != count:
        fail(f"{path}: expected {count} fields, got {len(words)}: {' '.join(words)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        fail(f"{path}: unparsable line: {' '.join(words)}")
    if not all(math.isfinite(value) for value in values):
        fail(f"{path}: non-finite value: {' '.join(words)}")
    return values


def lines(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        fail(f"{path} is missing (did the deck run to its end?)")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not rows:
        fail(f"{path} is empty")
    return path, rows


def g(value):
    return f"{value:.5g}"


def gmid_table(folder, family, vdd):
    path, rows = lines(folder, f"gmid_{family}.txt")
    # the 25 mV grid from 0, and VDD itself as the last point when it is off the grid
    grid = [k * VGS_STEP for k in range(int(math.floor(vdd / VGS_STEP + 1e-6)) + 1)]
    if vdd - grid[-1] > 1e-6:
        grid.append(vdd)
    expected = len(grid)
    table = {}
    for words in rows:
        l, vgs, i_d, gm, gds, vth, cgg = numbers(words, path, 7)
        l_um = round(l * 1e6, 3)
        if l_um not in LENGTHS_UM:
            fail(f"{path}: unexpected L = {l_um} um")
        i_d, gm, gds = abs(i_d), abs(gm), abs(gds)
        if i_d <= 0 or gds <= 0 or cgg <= 0:
            fail(f"{path}: zero id, gds or cgg at L = {l_um}, VGS = {vgs}")
        table.setdefault(l_um, []).append([
            l_um, round(vgs, 4), i_d / W_GMID_UM * 1e6, gm / i_d, gm / gds,
            cgg / W_GMID_UM * 1e15, abs(vth)])
    for l_um in LENGTHS_UM:
        points = table.get(l_um, [])
        if len(points) != expected:
            fail(f"{path}: L = {l_um} has {len(points)} points, expected {expected}")
        if any(abs(p[1] - v) > 1e-4 for p, v in zip(points, grid)):
            fail(f"{path}: L = {l_um}: VGS is not the 25 mV grid from 0 to VDD")
    header = ["l_um", "vgs_v", "id_per_um_ua", "gm_id_per_v", "gm_gds", "cgg_per_um_ff", "vth_v"]
    body = [[g(x) for x in p] for l_um in LENGTHS_UM for p in table[l_um]]
    return header, body, table


def crossing(times, values, level, rising, after):
    """First time after `after` where values cross `level` in the given direction."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        v0, v1 = values[k - 1], values[k]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            return times[k - 1] + (level - v0) * (times[k] - times[k - 1]) / (v1 - v0)
    return None


def integral(times, values, start, stop):
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 > t0:
            total += 0.5 * (values[k - 1] + values[k]) * (t1 - t0)
    return total


def fo4_row(folder, ratio, name, vdd):
    path, rows = lines(folder, name)
    data = [numbers(words, path, 4) for words in rows]
    if len(data) < 200:
        fail(f"{path}: only {len(data)} time points")
    t = [d[0] for d in data]
    vin = [d[1] for d in data]
    vout = [d[2] for d in data]
    iin = [d[3] for d in data]
    # at rest the measured stage's input is low and its output high; its input rises first
    if not (vin[0] < 0.01 * vdd and vout[0] > 0.99 * vdd):
        fail(f"{path}: the chain does not start at rest (in {vin[0]:.3f} V, out {vout[0]:.3f} V)")
    half, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
    t_in_r = crossing(t, vin, half, True, 0.0)
    t_out_f = crossing(t, vout, half, False, t_in_r or 0.0)
    t_in_f = crossing(t, vin, half, False, t_out_f or 0.0)
    t_out_r = crossing(t, vout, half, True, t_in_f or 0.0)
    if None in (t_in_r, t_out_f, t_in_f, t_out_r):
        fail(f"{path}: a 50 % crossing is missing")
    edges = {}
    for label, wave, rising, after in (("in_rise", vin, True, 0.0), ("in_fall", vin, False, t_out_f),
                                        ("out_fall", vout, False, 0.0), ("out_rise", vout, True, t_in_f)):
        first = crossing(t, wave, lo if rising else hi, rising, after)
        second = crossing(t, wave, hi if rising else lo, rising, first or after)
        if first is None or second is None:
            fail(f"{path}: a 10/90 % crossing of {label} is missing")
        edges[label] = second - first
    # settled between the edges and at the end, so each window holds one whole swing
    split = 0.5 * (t_out_f + t_in_f)
    k_split = min(range(len(t)), key=lambda k: abs(t[k] - split))
    if not (vout[k_split] < 0.01 * vdd and vin[k_split] > 0.99 * vdd):
        fail(f"{path}: not settled between the edges")
    if not (vout[-1] > 0.99 * vdd and vin[-1] < 0.01 * vdd):
        fail(f"{path}: not settled at the end")
    cin_rise = integral(t, iin, t[0], split) / (UNITS_IN_MEASURED_STAGE * vdd)
    cin_fall = -integral(t, iin, split, t[-1]) / (UNITS_IN_MEASURED_STAGE * vdd)
    if cin_fall <= 0 or cin_rise <= 0 or abs(cin_rise / cin_fall - 1) > 0.02:
        fail(f"{path}: input charges disagree ({cin_rise:.3g} F rising, {cin_fall:.3g} F falling)")
    tphl = (t_out_f - t_in_r) * 1e12
    tplh = (t_out_r - t_in_f) * 1e12
    return {
        "pn_ratio": ratio, "wn_um": WN_UM, "wp_um": round(ratio * WN_UM, 3),
        "tphl_ps": tphl, "tplh_ps": tplh, "tp_ps": 0.5 * (tphl + tplh),
        "tfall_ps": edges["out_fall"] * 1e12, "trise_ps": edges["out_rise"] * 1e12,
        "tin_rise_ps": edges["in_rise"] * 1e12, "tin_fall_ps": edges["in_fall"] * 1e12,
        "cin_ff": 0.5 * (cin_rise + cin_fall) * 1e15,
    }


def cell_rows(folder, vdd):
    path, rows = lines(folder, "cell.txt")
    result = []
    for words in rows:
        if len(words) != 6 or words[0] not in CELL_INSTANCES:
            fail(f"{path}: unparsable line: {' '.join(words)}")
        lpg, vbl, icell, vq, vqb = numbers(words[1:], path, 5)
        if not (vq < 0.5 * vdd < vqb):
            fail(f"{path}: {words[0]} at BL = {vbl} V does not hold 0 (Q {vq:.3f} V, QB {vqb:.3f} V)")
        if icell <= 0:
            fail(f"{path}: {words[0]} at BL = {vbl} V: no read current ({icell})")
        result.append({"inst": words[0], "cell": "rt_cell" if words[0] == "c" else "copy",
                       "l_access_um": round(lpg * 1e6, 3), "vbl_v": vbl, "bl_drop_v": vdd - vbl,
                       "icell_ua": icell * 1e6, "v_q_v": vq, "v_qb_v": vqb})
    if len(result) != 2 * len(CELL_INSTANCES):
        fail(f"{path}: {len(result)} rows, expected {2 * len(CELL_INSTANCES)}")
    return result


def caps_rows(folder):
    path, rows = lines(folder, "caps.txt")
    result = []
    for words in rows:
        if len(words) != 7 or words[0] not in ("nfet_01v8", "pfet_01v8"):
            fail(f"{path}: unparsable line: {' '.join(words)}")
        w, capbd, cgdo, cd, cg, cs = numbers(words[1:], path, 6)
        w_um = w * 1e6
        if min(capbd, cd, cg, cs) <= 0:
            fail(f"{path}: a zero capacitance for {words[0]} W = {w_um}")
        per = 1e15 / w_um
        result.append([words[0], g(w_um), "0.15", g(w_um * 0.29), g(2 * (w_um + 0.29)),
                       g(capbd * per), g(cgdo * per), g(cd * per), g(cg * per), g(cs * per)])
    if len(result) != 4:
        fail(f"{path}: {len(result)} rows, expected 4")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        fail("SIGNOFF_DIR and SIGNOFF_CORNER must be set (run through signoff)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = os.environ["SIGNOFF_TEMP"]
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    path, rows = lines(folder, "vdd.txt")
    deck_vdd = numbers(rows[0][2:], path, 1)[0]
    if abs(deck_vdd - vdd) > 1e-6:
        fail(f"the deck ran at {deck_vdd} V, signoff says {vdd} V")

    tables = {}
    gmid = {}
    for family in FAMILIES:
        header, body, gmid[family] = gmid_table(folder, family, vdd)
        tables[f"gmid_{family}"] = (header, body)

    fo4 = [fo4_row(folder, ratio, name, vdd) for ratio, name in RATIOS.items()]
    fo4_header = ["pn_ratio", "wn_um", "wp_um", "tphl_ps", "tplh_ps", "tp_ps", "tfall_ps",
                  "trise_ps", "tin_rise_ps", "tin_fall_ps", "cin_ff"]
    tables["fo4"] = (fo4_header, [[g(row[key]) for key in fo4_header] for row in fo4])

    cells = cell_rows(folder, vdd)
    cell_header = ["cell", "l_access_um", "vbl_v", "bl_drop_v", "icell_ua", "v_q_v", "v_qb_v"]
    tables["cell_read"] = (cell_header, [[row["cell"]] + [g(row[key]) for key in cell_header[1:]]
                                         for row in cells])

    caps_header = ["device", "w_um", "l_um", "ad_um2", "pd_um", "cj_drain_per_um_ff",
                   "cgdo_per_um_ff", "cdrain_off_per_um_ff", "cgate_on_per_um_ff",
                   "cgate_sat_per_um_ff"]
    tables["caps"] = (caps_header, caps_rows(folder))

    # everything parsed and checked: now write
    os.makedirs("tables", exist_ok=True)
    comment = (f"# generated by scripts/tables.py from benches/tables.sp (make tables), "
               f"corner {corner}, {vdd:g} V, {temp} C; do not edit")
    count = 0
    for name, (header, body) in tables.items():
        target = os.path.join("tables", f"{name}_{corner}.csv")
        with open(target + ".tmp", "w") as handle:
            handle.write(comment + "\n")
            handle.write(",".join(header) + "\n")
            for row in body:
                handle.write(",".join(str(x) for x in row) + "\n")
        os.replace(target + ".tmp", target)
        count += len(body)

    unit = next(row for row in fo4 if row["pn_ratio"] == 2)
    real = [row for row in cells if row["cell"] == "rt_cell"]
    at_vdd = next(row for row in real if abs(row["bl_drop_v"]) < 1e-6)
    at_drop = next(row for row in real if abs(row["bl_drop_v"] - 0.2) < 1e-6)
    copy = next(row for row in cells if row["inst"] == "l150" and abs(row["bl_drop_v"]) < 1e-6)
    print(f"tables_rows = {count}")
    print(f"fo4_tp_ps = {unit['tp_ps']:.2f}")
    print(f"fo4_tphl_ps = {unit['tphl_ps']:.2f}")
    print(f"fo4_tplh_ps = {unit['tplh_ps']:.2f}")
    print(f"fo4_cin_ff = {unit['cin_ff']:.4f}")
    print(f"cell_icell_ua = {at_vdd['icell_ua']:.3f}")
    print(f"cell_icell_bl_drop_ua = {at_drop['icell_ua']:.3f}")
    print(f"cell_vq_read_mv = {at_vdd['v_q_v'] * 1e3:.2f}")
    # the bench copy with the cell's own access length should read as rt_cell does
    print(f"cell_copy_err_pct = {abs(copy['icell_ua'] / at_vdd['icell_ua'] - 1) * 100:.3f}")
    n015 = gmid["nfet_01v8"][0.15]
    print(f"nfet_l015_id_at_vdd_ua_per_um = {n015[-1][2]:.2f}")


if __name__ == "__main__":
    main()

"""Generate the datasheet, doc/datasheet.md, and its plots from one sign-off run (make datasheet).

usage: datasheet.py [--run FOLDER] [--name TEXT] [--doc FOLDER]

FOLDER is the out folder of `signoff run signoff/sram.toml` (default build/signoff/sram, where
`make test` leaves it). The generator reads:
- FOLDER/spec/values.csv: every row's figure at each corner and sample;
- signoff/sram.limits.toml and signoff/sram.toml: each row's figure, limit, unit and meaning;
- the run's own logs and data files under FOLDER/spec/: the split at every code (steps), the
  cell's butterfly curves (snm), the offset of each mismatch sample (offset), and the supply, CLK
  and Q through the ripple bench (ripple);
- build/layout/*.gds (make gds): the area of the drawn blocks.
It writes doc/datasheet.md and doc/ds_*.png, and names the run (--name) in the file. Every file
it needs must be there and parse: else it stops with a message and exit status 1 before it writes
anything.
"""

import csv
import glob
import math
import os
import re
import sys
import textwrap
import tomllib

import gdstk
import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import snm  # noqa: E402  (benches/snm.py: the butterfly curves' reader)

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CORNER_TEXT = {
    "tt": "typical, 1.80 V, 25 C",
    "ss": "slow NMOS and PMOS, 1.62 V, -40 C",
    "ff": "fast NMOS and PMOS, 1.98 V, -40 C",
    "sf": "fast NMOS, slow PMOS (this kit's sf), 1.62 V, -40 C",
    "fs": "slow NMOS, fast PMOS (this kit's fs), 1.62 V, 105 C",
}


def fail(message):
    sys.exit(f"datasheet: {message}")


def read_text(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing (run make test first)")
    with open(path) as handle:
        return handle.read()


def printed(path, name):
    """The value printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", read_text(path), re.M)
    if not found:
        fail(f"{path}: no '{name} = ...' line")
    return float(found[-1])


def rows():
    """Each row of the configuration: its name, figure, bounds, unit, meaning, stretch."""
    out = []
    for path in ("signoff/sram.limits.toml", "signoff/sram.toml"):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            out.append(spec)
    return out


def values(run):
    """{row: {where: [value, ...]}} from the run's values.csv."""
    table = {}
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"{path} is missing (run make test first)")
    with open(path) as handle:
        for rec in csv.DictReader(handle):
            try:
                value = float(rec["value"])
            except ValueError:
                fail(f"{path}: unparsed value {rec['value']!r} of row {rec['row']}")
            table.setdefault(rec["row"], {}).setdefault(rec["where"], []).append(value)
    if not table:
        fail(f"{path} holds no row")
    return table


def fmt(numbers):
    def one(x):
        return f"{x:.3g}" if abs(x) < 1000 else f"{x:.0f}"
    return " / ".join(one(x) for x in numbers)


def within(spec, x):
    return ("min" not in spec or x >= spec["min"]) and ("max" not in spec or x <= spec["max"])


def row_table(run_values):
    lines = ["| row | figure | limit | unit | tt | ss | ff | sf | fs | elsewhere | status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for spec in rows():
        name = spec["name"]
        limit = " and ".join(
            ([f">= {spec['min']}"] if "min" in spec else []) + ([f"<= {spec['max']}"] if "max" in spec else []))
        if spec.get("stretch"):
            limit += " (stretch)"
        got = run_values.get(name, {})
        cells = [fmt(got[c]) if c in got else "-" for c in CORNERS]
        other = "; ".join(f"{where}: {fmt(v)}" for where, v in got.items() if where not in CORNERS)
        if len(other) > 160:
            samples = [x for where, v in got.items() if where not in CORNERS for x in v]
            other = f"{len(samples)} values, {min(samples):.3g} .. {max(samples):.3g}"
        every = [x for v in got.values() for x in v]
        # values.csv holds each row's judged figure (a sigma where the row is one)
        if not got:
            other, status = "not measured in this run", "pending"
        else:
            status = "met" if all(within(spec, x) for x in every) else "not met"
        if spec.get("stretch") and status != "met":
            status += " (stretch)"
        lines.append(f"| {name} | {spec['figure']} | {limit} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {other} | {status} |")
    return "\n".join(lines)


def area(name):
    path = f"build/layout/{name}.gds"
    if not os.path.isfile(path):
        fail(f"{path} is missing (run make gds)")
    top = gdstk.read_gds(path).top_level()
    (x0, y0), (x1, y1) = top[0].bounding_box()
    return x1 - x0, y1 - y0


def read_splits(run):
    """{corner: [split at code 0..7]} from each corner's steps log."""
    out = {}
    for corner in CORNERS:
        log = os.path.join(run, "spec", "steps", corner, "run.log")
        out[corner] = [printed(log, f"split{code}_mv") for code in range(8)]
    return out


def plot_split(splits, doc):
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, split in splits.items():
        ax.plot(range(8), split, marker="o", label=corner)
    ax.axhline(110, color="k", lw=0.8, ls="--")
    ax.text(0.1, 115, "110 mV, the least split (bitline_split)", fontsize=7)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("split at SAE (mV)")
    ax.set_title("Bitline split against trim code (steps)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "ds_split.png"))
    plt.close(fig)


def trim_search(run, name):
    """{corner: the trim bench's printed figure name} ('code', the code the search latched, or
    'first', its first passing code) from the trim bench's logs."""
    return {c: int(printed(os.path.join(run, "spec", "trim", c, "run.log"), name))
            for c in CORNERS}


def model_note(run_values):
    """The model_split row's condition, with the corners where it was met in the run."""
    spec = next(r for r in rows() if r["name"] == "model_split")
    got = run_values.get("model_split", {})
    met = [c for c in CORNERS if c in got and all(within(spec, x) for x in got[c])]
    tres = [x for v in run_values.get("replica_t_res", {}).values() for x in v]
    where = ", ".join(met) if met else "no corner"
    text = (f"- model_split: met at {where} only against a column read with t_res = 0, at RBL's "
            "trip (the extracted column with WL15 and RWL rising together); not shown at sense "
            "enable in the macro")
    if tres:
        text += f", where t_res is {min(tres):.0f}-{max(tres):.0f} ps (replica_t_res)"
    return wrap_item(text + ".")


def wrap_item(text):
    """A list item wrapped to the datasheet's width, its later lines indented."""
    return "\n".join(textwrap.wrap(text, 96, subsequent_indent="  "))


def trim_conditions(run, run_values, codes):
    """The trim procedure's paragraph on the search's conditions, from the run's own figures."""
    firsts = trim_search(run, "first")
    samples = sorted(glob.glob(os.path.join(run, "spec", "trim", "tt_sample_*", "run.log")))
    sample_codes = [int(printed(log, "code")) for log in samples]
    text = ("Conditions of the search: the trim bench runs it at each corner's own supply and "
            "temperature; in the run named above it latched "
            + " / ".join(str(codes[c]) for c in CORNERS) + " at tt / ss / ff / sf / fs (first "
            "passing code " + " / ".join(str(firsts[c]) for c in CORNERS) + "), and "
            + ", ".join(str(x) for x in sample_codes) + f" in {len(samples)} fixed-seed mismatch "
            "samples at tt (1.80 V, 25 C).")
    three = set(codes.values()) == {3}
    bits = {row: run_values.get(row, {}) for row in ("pattern", "ripple")}
    held = all(c in bits[r] and min(bits[r][c]) >= 128 for r in bits for c in CORNERS)
    alt = [x for where, v in run_values.get("sa_history", {}).items() for x in v]
    if three and held and alt and min(alt) >= 28:
        text += (" Run it at 1.80 V and 25 C: the code it latches there, 3, held over the five "
                 "corners (1.62-1.98 V, -40 to 105 C): the sixteen-word pattern and the ripple "
                 "bench run at code 3 and read every bit at each corner, and at ss (1.62 V, -40 C) "
                 f"seven alternating back-to-back reads at code 3 read right with each of {len(alt)} "
                 "fixed mismatch seeds (altread). A search at 1.80 V and 25 C was run on the "
                 "typical process only.")
    else:
        text += (" The codes differ between corners or code 3 did not read right at every corner "
                 "in this run: no single condition for the search is stated.")
    return "\n".join(textwrap.wrap(text, 96))


def read_access(run_values):
    got = run_values.get("read_access", {})
    missing = [c for c in CORNERS if c not in got]
    if missing:
        fail(f"read_access has no value at {', '.join(missing)}")
    return {c: max(got[c]) for c in CORNERS}


def plot_access(access, doc):
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.bar(list(access), list(access.values()), color="tab:blue")
    ax.axhline(4.0, color="k", lw=0.8, ls="--")
    ax.text(-0.4, 4.05, "4.0 ns limit", fontsize=7)
    ax.set_ylabel("CLK to Q (ns)")
    ax.set_title("Read access at the trimmed code (trim)", fontsize=9)
    ax.set_ylim(0, 4.6)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "ds_access.png"))
    plt.close(fig)


def curve(path):
    """One half-cell curve of the snm bench, read as its own post script reads it."""
    if not os.path.isfile(path):
        fail(f"{path} is missing (run make test first)")
    return snm.curve(path)


def read_butterflies(run):
    """{corner: (curve A, curve B)} at tt and sf (the weakest read stability)."""
    out = {}
    for corner in ("tt", "sf"):
        folder = os.path.join(run, "spec", "snm", corner)
        out[corner] = (curve(os.path.join(folder, "snm_a.txt")),   # Q against forced QB
                       curve(os.path.join(folder, "snm_b.txt")))   # QB against forced Q
    return out


def plot_butterfly(butterflies, doc):
    fig, ax = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    for corner, (a, b) in butterflies.items():
        line, = ax.plot([x for x, _ in a], [y for _, y in a], label=corner)
        ax.plot([y for _, y in b], [x for x, _ in b], color=line.get_color())
    ax.set_xlabel("QB (V)")
    ax.set_ylabel("Q (V)")
    ax.set_title("Read butterfly of the cell (snm)", fontsize=9)
    ax.legend(fontsize=7)
    ax.set_aspect("equal")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "ds_butterfly.png"))
    plt.close(fig)


def offsets(run):
    logs = sorted(glob.glob(os.path.join(run, "spec", "offset", "tt_sample_*", "run.log")))
    if len(logs) < 30:
        fail(f"{len(logs)} offset samples in {run}/spec/offset, not 30")
    return [printed(log, "offset_mv") for log in logs]


def plot_offset(samples, doc):
    fig, ax = plt.subplots(figsize=(4.5, 3), dpi=100)
    ax.hist(samples, bins=10, color="tab:green", edgecolor="k")
    ax.set_xlabel("input offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"Sense amplifier offset, {len(samples)} samples at tt (offset), DL and DLB at VDD - 0.1 V",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "ds_offset.png"))
    plt.close(fig)


RIPPLE_CORNER = "ss"


def read_ripple(run):
    """(t in ns, VDD, CLK, Q0..Q3) of pass 2's first four reads in the ripple run at ss."""
    path = os.path.join(run, "spec", "ripple", RIPPLE_CORNER, "pattern_wave.txt")
    # wrdata: (time, value) for each vector: vdd, clk, q0, q1, q2, q3
    per = 4.6875e-9
    t0, t1 = 54 * per, 59 * per   # pass 2's reads k = 51..54 at edges k + 3 (pattern_stim.inc)
    window = []
    for line in read_text(path).splitlines():
        words = line.split()
        if words and t0 <= float(words[0]) <= t1:
            window.append([float(words[0]) * 1e9] + [float(words[2 * j + 1]) for j in range(6)])
    if len(window) < 50:
        fail(f"{path}: {len(window)} points between {t0:.3g} s and {t1:.3g} s")
    return window


def plot_ripple(window, doc):
    t = [r[0] for r in window]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 3.8), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 2]})
    top.plot(t, [r[1] for r in window], color="tab:red")
    top.set_ylabel("VDD (V)")
    top.set_title(f"Reads under 60 mV pp ripple at 200 MHz, {RIPPLE_CORNER} (ripple)", fontsize=9)
    bottom.plot(t, [r[2] for r in window], color="0.6", lw=0.8, label="CLK")
    for i in range(4):
        bottom.plot(t, [r[3 + i] for r in window], label=f"Q{i}")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=6, ncol=5, loc="upper right")
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "ds_ripple.png"))
    plt.close(fig)


def main(argv):
    args = {"--run": "build/signoff/sram", "--name": None, "--doc": "doc"}
    while argv:
        key = argv.pop(0)
        if key not in args or not argv:
            fail(__doc__)
        args[key] = argv.pop(0)
    run, doc = args["--run"], args["--doc"]
    name = args["--name"] or f"signoff run signoff/sram.toml, out folder {run}"
    # every input first, so that a missing or unparsed one stops the run before anything is written
    run_values = values(run)
    splits = read_splits(run)
    butterflies = read_butterflies(run)
    samples = offsets(run)
    wave = read_ripple(run)
    access = read_access(run_values)
    codes = trim_search(run, "code")
    col_w, col_h = area("rt_col")
    cell_w, cell_h = area("rt_cell")
    sa_w, sa_h = area("rt_sa")
    plot_split(splits, doc)
    plot_access(access, doc)
    plot_butterfly(butterflies, doc)
    plot_offset(samples, doc)
    plot_ripple(wave, doc)
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (len(samples) - 1))
    text = TEMPLATE.format(
        name=name, rows=row_table(run_values),
        col=f"{col_w:.2f} x {col_h:.2f} um = {col_w * col_h:.0f} um2",
        cell=f"{cell_w:.2f} x {cell_h:.2f} um = {cell_w * cell_h:.2f} um2",
        sa=f"{sa_w:.2f} x {sa_h:.2f} um = {sa_w * sa_h:.0f} um2",
        nsamp=len(samples), mean=mean, sigma=sigma,
        codes=" / ".join(str(codes[c]) for c in CORNERS),
        trim_conditions=trim_conditions(run, run_values, codes),
        model_note=model_note(run_values),
        corners="\n".join(f"- {c}: {t}" for c, t in CORNER_TEXT.items()))
    with open(os.path.join(doc, "datasheet.md"), "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {doc}/datasheet.md and {doc}/ds_*.png from {run}")
    return 0


TEMPLATE = """<!-- Generated by scripts/datasheet.py (make datasheet) from the sign-off run named below;
     edit the generator, not this file. -->
# ratiotimed-sram: datasheet

A 64-word x 4-bit single-port synchronous SRAM hard macro on the SKY130 1.8 V devices, for the
scratchpad of a small processor: 1.62-1.98 V, -40 to 105 C, a 5 ns cycle (200 MHz). Its sense
timing comes from a replica bitline whose load is set by a 3-bit trim code, chosen after
manufacture by the trim state machine (rtl/rt_trim.sv).

Every figure below is from one run: {name}. Only a run whose verdict is SIGNOFF PASS is signed
off; the rows not met are on signoff/pending with their reasons.

## Ports

| port | dir | meaning |
|---|---|---|
| CLK | in | rising edge starts an access |
| CEN | in | active-low enable; high = no access (standby when CLK also stops) |
| WEN | in | active-low write |
| A[5:0] | in | A[1:0] column group, A[5:2] row |
| D[3:0] | in | write data |
| Q[3:0] | out | read data; holds the last read through writes and idle cycles; rated for 20 fF each |
| TRIM[2:0] | in | replica load code, 0 fastest .. 7 slowest; change it only in an idle cycle (CEN high), as the trim state machine does |
| VDD, VSS | supply | one supply, 1.62-1.98 V |

CEN, WEN, A and D are sampled on CLK's rise (flops clocked through the macro's clock buffer).
The window that the project uses at the macro's pins is a setup of 0.6 ns before CLK's rise and
a hold of 0.3 ns after it (the trim state machine's constraints, flow/rt_trim.sdc); the input
cells alone ask for setup 0.14-0.33 ns and hold 0.18 ns at the slow corner and less at the fast
one (`sta -no_init -exit flow/macro_inputs.tcl`). The trim state machine changes CEN, WEN, A and
D a clock-to-output after CLK's rise (400 ps in the trim bench), and TRIM on CLK's fall, only in
idle cycles. The other macro benches change every input on CLK's fall, 2.5 ns from each rise.
No bench drives the inputs at the window's own edges on the transistor macro.

## Timing of a read and a write

```
            access n (read, A = x)        access n+1 (write, A = y, D = d)
CLK    ____/~~~~~~~~~~\\__________/~~~~~~~~~~\\__________/~~~~
CEN    ~~\\____________________________________________/~~~~~~
WEN    ~~~~~~~~~~~~~~~~~~~~~~~~~\\_______________________/~~~~~
A      ==X======= x ============X======= y =============X=====
D      ==========================X====== d =============X=====
Q      ======== last read ==============X== word x =========== (holds through the write)
            |<------ read access (CLK to Q), at most 4.0 ns ---->|
```

A read: CLK's rise with CEN low and WEN high starts the access; the replica wordline rises, then
the wordline; the replica bitline's trip ends the replica wordline and fires sense enable, which
ends the wordline and cuts the data lines off from the bitlines; Q changes within the read
access time. Q then holds until the next read. A write: CLK's rise with CEN and WEN low; the
write timer holds the wordline for at least three flip times of the cell; Q holds.

## Corners

{corners}

## Every row at the five corners

Figures in the row's unit; "a / b" where a bench prints two values at one corner (bitline_split:
on the bitline, then on the data line); "elsewhere": mismatch samples and other conditions.

{rows}

Conditions of these figures:
- sa_offset: the offset bench holds DL and DLB at VDD - 0.1 V through switches that open at
  SAE's rise, each line then carrying 12 fF as in the macro, and takes one decision from rest
  (SAE low 1 ns before it). It is not an offset on inputs held by sources through the decision.
- bitline_split and read_access: taken in the trim bench's timed read at the code that its
  search latched at each corner, {codes} at tt / ss / ff / sf / fs; the pattern and ripple run
  at code 3.
{model_note}

## Trim procedure

TRIM sets the replica bitline's load: 0 is the fastest (the least split at sense enable), 7 the
slowest. After reset and a one-cycle `start`, the trim state machine (rtl/rt_trim.sv, clocked by
CLK) writes a checkerboard to four words (rows 12-15, column groups 0-3) once, then steps TRIM
from 0 upward, reading the four words at each code (the reads alternate between the
checkerboard's two words, so every Q bit changes at every read). The first code whose sixteen
bits all read right, plus three steps of margin, is latched (saturating at 7, flag `sat`); with
no passing code `fail` rises and TRIM stays at 7. TRIM changes only between accesses: after a
code's four reads two idle cycles follow, and the next code is set 2.5 periods after the last
read's edge. While idle the user's port passes through to the macro, and TRIM holds the latched
code (3 from reset until a search ends). A search ends 5 + 6 (first + 1) cycles after the edge
that samples start (fail: 53 cycles). The trim
bench runs this state machine in the loop with the transistor macro (ngspice's d_cosim with
Icarus Verilog) and prints the code it latched (`make trim CORNER=ss`).

{trim_conditions}

## Area of the drawn blocks

- bit cell rt_cell: {cell}
- sense amplifier rt_sa: {sa}
- read column rt_col (sixteen cells, precharge, bit 3's mux slice, write driver, sense amplifier
  and the replica column): {col}

## Curves

![Bitline split against trim code at the five corners](ds_split.png)

![Read access at the trimmed code, five corners](ds_access.png)

![Read butterfly of the bit cell, tt and sf](ds_butterfly.png)

![Sense amplifier offset, {nsamp} fixed-seed samples at tt, DL and DLB at VDD - 0.1 V cut off at SAE's rise with 12 fF each as in the macro, one decision from rest (not an offset on inputs held by sources): mean {mean:.2f} mV, sigma {sigma:.2f} mV](ds_offset.png)

![Reads under 60 mV peak-to-peak supply ripple at ss](ds_ripple.png)
"""

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

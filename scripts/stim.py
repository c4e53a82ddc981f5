#!/usr/bin/env python3
"""Writes the input sequences of the macro benches that read sixteen words:

    python3 scripts/stim.py pattern > benches/pattern_stim.inc   (pattern and ripple)
    python3 scripts/stim.py standby > benches/standby_stim.inc   (standby and leakage)
    python3 scripts/stim.py trim > benches/trim_ic.inc           (trim: initial state only)

Both (architecture, benches; DR1, DR20, DR21) address word k as row = k mod 16 (A5..A2) and
column group = k mod 4 (A1 A0); pass 1's word of row r is P(r)_i = (r + i) mod 2, a checkerboard
over rows and bits, and pass 2's is its inverse. The access at position n starts at CLK edge
n+3, its inputs changing at the falling edge before, (n+2.5)*per. A stop, CLK held low and CEN
high for {gap}, follows one access's edge from the falling edge after it; every later time moves
by gap. Each word starts from an initial condition on its cells (.ic, a 0.4 V lead of the node
that is to be high, the other at 0 V) that the supply ramp resolves; INITOK counts the 64 cells
found in that state (1 V each), which the benches check before the first access that relies on
it. Consecutive reads alternate between the checkerboard's two words, so each read expects on
every Q the value other than the one before.

pattern (n = k, k = 0..66; no stop in the pattern and ripple benches, gap = 0):
    start       the sixteen words hold the inverse of P, so every write of pass 1 flips its
                cell (an opening pass of sixteen writes set them before, a fifth of the run)
    k = 0       read of row 0 (not checked): Q_i = (1 + i) mod 2, a known Q
    k = 1       idle
    k = 2..17   pass 1 writes P: D_i = (k + i) mod 2
    stop        after k = 17
    k = 18..33  pass 1 reads, expecting (k + i) mod 2; the first, i mod 2, differs from k = 0's
    k = 34      idle
    k = 35..50  pass 2 writes the inverse: D_i = (k + i + 1) mod 2
    k = 51..66  pass 2 reads, expecting (k + i + 1) mod 2; the first differs from k = 33's
standby (n = 0..16; the stop is 10 us in the standby and leakage benches):
    start       the sixteen words hold P: the data that the stop must keep
    n = 0       read of word k = 17 (row 1; not checked): Q_i = (1 + i) mod 2, a known Q
    stop        after n = 0
    n = 1..16   reads of words k = n + 17 = 18..33, expecting (k + i) mod 2, as pass 1's reads
                of the pattern; the first, i mod 2, differs from n = 0's
trim (the initial state alone; the trim state machine, rtl/rt_trim.sv, drives the accesses):
    start       the search's four words, rows 12..15 in column groups 0..3 (k = 12..15), hold
                the inverse of P, so every write of the search's checkerboard, P, flips its cell
"""
import sys

VLEAD = 0.4              # the initial lead of the cell node that is to be high, V


def plan(name):
    """The sequence as (kind, k, D) at each position n, the position the stop follows, and the
    initial word of row r as a function init(r, i)."""
    seq = []
    if name == "pattern":
        for k in range(67):
            if k in (1, 34):
                seq.append(("idle", k, None))
            elif k == 0 or 18 <= k <= 33 or 51 <= k <= 66:
                seq.append(("read", k, None))
            elif 2 <= k <= 17:
                seq.append(("write", k, [(k + i) % 2 for i in range(4)]))
            else:
                seq.append(("write", k, [(k + i + 1) % 2 for i in range(4)]))
        return seq, 17, lambda r, i: (r + i + 1) % 2
    if name == "standby":
        seq = [("read", 17, None)] + [("read", k, None) for k in range(18, 34)]
        return seq, 0, lambda r, i: (r + i) % 2
    raise SystemExit(f"stim.py: no sequence named {name!r} (pattern, standby)")


def cell(r, i):
    """The storage nodes (Q, QB) of bit i's cell in row r, column group r mod 4, in rt_macro
    (instance xdut): bits 0..2 in the slices' rt_bitcol, bit 3's groups 0..2 in XC312..XC314,
    its group 3 in the drawn column rt_col, whose flat extraction names them xc<r>_q, xc<r>_qb."""
    g = r % 4
    if i < 3:
        base = f"xdut.xb{i}.xcol{g}.xc{r}"
        return base + ".q", base + ".qb"
    if g < 3:
        base = f"xdut.xc31{2 + g}.xc{r}"
        return base + ".q", base + ".qb"
    return f"xdut.xcol.xc{r}_q", f"xdut.xcol.xc{r}_qb"


def initial(init, rows=range(16)):
    """.ic lines giving each word of the rows init(r, i), and INITOK, the count of cells in that
    state (a behavioural source that loads no node of the macro)."""
    ics, terms = [], []
    for r in rows:
        for i in range(4):
            q, qb = cell(r, i)
            hi, lo = (q, qb) if init(r, i) else (qb, q)
            ics.append(f".ic v({hi})={VLEAD} v({lo})=0")
            terms.append(f"u(v({hi})-v({lo}))")
    lines = [f"* the {len(rows)} words' initial state (see above)"] + ics
    lines.append(f"* INITOK: 1 V for each of the {4 * len(rows)} cells whose intended-high node is "
                 "above the other")
    b = "BINITOK initok 0 V="
    for j, t in enumerate(terms):
        piece = t + ("+" if j < len(terms) - 1 else "")
        if len(b) + len(piece) > 95:
            lines.append(b)
            b = "+ "
        b += piece
    lines.append(b)
    return lines


def t(x, n, stop_after, plus=""):
    """A time x periods from 0 (plus an offset such as "+tr"), moved by the stop for positions
    after it."""
    g = "+gap" if n > stop_after else ""
    return f"{{{x}*per{plus}{g}}}"


def pwl(name, node, before, levels, stop_after):
    """levels[n]: the input's level (0/1) for position n; before: its level until position 0's
    inputs change. Ramps with the supply (benches/ramp.inc) until 2.5 per."""
    lvl = ["0", "{vdd}"]
    pts = ["0 0", f"{{tramp}} {lvl[before]}"]
    cur = before
    for n, v in enumerate(levels):
        if v != cur:
            x = n + 2.5
            pts.append(f"{t(x, n, stop_after)} {lvl[cur]}")
            pts.append(f"{t(x, n, stop_after, '+tr')} {lvl[v]}")
            cur = v
    lines = []
    line = f"{name} {node} 0 PWL("
    for p in pts:
        if len(line) + len(p) > 95:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + p
    lines.append(line + ")")
    return "\n".join(lines)


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "pattern"
    if name == "trim":
        print("\n".join([
            "* GENERATED by scripts/stim.py (python3 scripts/stim.py trim > benches/trim_ic.inc); "
            "edit the", "* generator, not this file.",
            "* The trim bench's initial state: rows 12..15 (column group r mod 4) hold the inverse "
            "of the", "* checkerboard that the trim search writes, (r + i + 1) mod 2 in bit i."]
            + initial(lambda r, i: (r + i + 1) % 2, range(12, 16))))
        return
    seq, stop_after, init = plan(name)
    n_acc = len(seq)
    out = [f"* GENERATED by scripts/stim.py (python3 scripts/stim.py {name} > "
           f"benches/{name}_stim.inc); edit",
           "* the generator, not this file.",
           "* " + __doc__.strip().replace("\n", "\n* "),
           f"* This file: the {name} sequence, {n_acc} accesses.",
           "* Needs benches/ramp.inc (node vdd, .param tramp) before it, and .param gap (the stop).",
           ".param tr=50p",
           "* trim code as three static levels, ramped with the supply",
           "VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})",
           "VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})",
           "VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})",
           f"* CLK: edges 1..{stop_after + 3} (two idle edges, then positions 0..{stop_after}), "
           f"the stop, then edges {stop_after + 4}..{n_acc + 3}",
           f"VCLKA clk clkb PULSE(0 {{vdd}} {{per}} {{tr}} {{tr}} {{per/2-tr}} {{per}} {stop_after + 3})",
           f"VCLKB clkb 0 PULSE(0 {{vdd}} {{{stop_after + 4}*per+gap}} {{tr}} {{tr}} {{per/2-tr}} {{per}} "
           f"{n_acc - stop_after})"]
    for b in range(6):
        # A5..A2 carry the row, k mod 16; A1 A0 the column group, k mod 4
        lv = [((k % 16) >> (b - 2)) & 1 if b >= 2 else ((k % 4) >> b) & 1 for _, k, _ in seq]
        out.append(f"* A{b}")
        out.append(pwl(f"VA{b}", f"a{b}", 0, lv, stop_after))
    for i in range(4):
        lv = [d[i] if kd == "write" else 0 for kd, _, d in seq]
        out.append(f"* D{i}: D_i in the writes, 0 otherwise")
        out.append(pwl(f"VD{i}", f"d{i}", 0, lv, stop_after))
    lv = [0 if kd == "write" else 1 for kd, _, _ in seq]
    out.append("* WEN: low in the writes")
    out.append(pwl("VWEN", "wen", 1, lv, stop_after))
    lv = [1 if kd == "idle" else 0 for kd, _, _ in seq]
    out.append("* CEN: high through the ramp, the two idle edges, the idle accesses and the stop")
    # CEN is high after the last access, and during the stop (a second source in series)
    s = pwl("VCEN", "cen", 1, lv, stop_after)
    s = s[:-1] + f"\n+ {{{n_acc + 2.5}*per+gap}} 0 {{{n_acc + 2.5}*per+tr+gap}} {{vdd}})"
    out.append("VCENS cen cens PWL(0 0 {%s*per} 0 {%s*per+tr} {vdd*(gap>0)} {%s*per+max(gap,2*tr)} "
               "{vdd*(gap>0)}\n+ {%s*per+max(gap,2*tr)+tr} 0)" % ((stop_after + 3.5,) * 4))
    out.append(s.replace("VCEN cen 0", "VCEN cens 0", 1))
    out.extend(initial(init))
    print("\n".join(out))


if __name__ == "__main__":
    main()

"""rt_sa, the sense amplifier of cells/rt_sa.spice, drawn in gdstk.

    python3 layout/rt_sa.py            writes build/layout/rt_sa.gds and prints its size
    from rt_sa import build            build() -> (gdstk.Cell, (width, height)) for a column

Floorplan, bottom to top: VSS rail | nfet row R2 (gates up) | nfet row R1 (gates down) |
VSS and VDD rails | pfet row P3, the precharge between the X1 and X2 resets (gates up) | pfet
row P1 (gates down) | VDD rail. P3 and P1 face each other across one gate channel, as R2 and
R1 do. Each source or
drain is brought to a met1 stub away from its row's gates, each poly contact to a met1 stub
toward them; met2 tracks run along the eight channels between rows and rails, and met3
jumpers join a net's channels. PREB, SAE and Q leave on met3 at the top edge; DL and DLB are
labelled on their met3 jumpers inside the cell (layout/rt_col.py lands on them from metal 4).
VSS and VDD are labelled on the bottom and top rails; met1 straps at both edges join the
middle rails to them.

The StrongARM with its tail, the latch pfets, the resets, the ON/OP inverters and the
precharge form a core in the middle of the rows that is mirror-symmetric with the A and B
sides exchanged (ON<->OP, X1<->X2, DL<->DLB, SN<->RN), wires included: matched tracks share a
row as mirror halves, or take rows placed mirror-wise about the channel's middle with equal
spans; jumpers sit at mirrored places about the axis. The input pair and the latch nfets are
cross-quads, common-centroid in both axes, with a dummy at each diffusion end:

    R1  dummy ON |M3| X1 |M1| T | M0 VSS M0 | T |M2| X2 |M4| OP dummy
    R2  dummy OP |M4| X2 |M2| T |M1| X1 |M3| ON dummy
        (2 um fingers: M1/M2 4/0.3 and M3/M4 4/0.3, one finger of each a row;
         the tail M0 3/0.15 in two 1.5 um fingers on the axis, a diffusion of its own)
    P3  X1 |XR3| VDD  DL |XP1| VDD |XP1| DL |XPE| DLB |XP2| VDD |XP2| DLB  VDD |XR4| X2
    P1  ... XIA1 | XR1 | dummy ON |M5| VDD |M6| OP dummy | XR2 | XIB1 ...
        (M5/M6 1/0.15, one finger each; the resets XR1..XR4 one finger each)

A dummy's gate is joined in li1 to its outer source/drain, which is the chain's end net:
source, drain and gate on one net (LVS drops it). The NOR latch and the Q driver sit right of
the core (nfets in R1, pfets in P1).
The X1 and X2 resets sit in the precharge's row, each in a diffusion of its own at the row's
ends, mirror images of each other; their gates take SAE's track in that row's gate channel.

Sizes come from cells/rt_sa.spice when this runs (W, L per device; a device drawn in n
fingers gets W/n each), and every finger is checked against the schematic's terminals, so a
change of the reset or precharge sizes there is drawn as it stands.
"""
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130 as k  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "cells", "rt_sa.spice")
PORTS = ["PREB", "SAE", "Q"]                       # on met3 at the top edge
SIDE_PORTS = ["DL", "DLB"]                          # on their met3 jumpers inside the cell
INNER_LABELS = ["ON", "OP", "X1", "X2", "T", "SN", "RN", "QL", "QLB"]

PITCH = 0.42          # met2 track pitch: 0.26 track, 0.28 via2 pad, 0.14 space
GAP = 0.45            # between two diffusions of a row (difftap.3 0.27)
JUMP = 0.70           # met3 jumper pitch (0.33 wide, 0.3 space)
CORE_JUMP = 1.05      # the core's jumper pitch: 0.72 between jumpers, less coupling
SPAN = 0.20           # track past its last via
WIRE = 0.14           # met1 stubs and met2 tracks between their contacts' pads (met1.1,
                      # met2.1): half the width of the pads, for less capacitance
GUARD = 1.0           # no unmatched track within this of the core's span on the core's rows
X_MARGIN = 1.0        # cell edge to the first diffusion (room for the edge rail straps)

# matched pairs (A on the left, B on the right; jumpers at xc -+ an offset) and the core's
# single nets (one jumper on the axis, or two mirrored). Pairs take jumper slots in this
# order, ON/OP nearest the axis.
PAIRS = [("ON", "OP"), ("X1", "X2"), ("DL", "DLB"), ("SN", "RN")]
# PREB is not one of them: its track across the whole core took 0.19 fF from DLB against 0.04
# fF from DL (extraction of run a3), so PREB's rise left DLB 10 mV above DL before every read
# (sa_timing dd_start_mv 10.6 at tt); run from the gate contact to its jumper only, it takes
# 0.030 and 0.037 fF
SELFS = ["T", "SAE"]
# order of the shared rows in a channel: SN/RN swing against ON/OP, so X1/X2 sit between
MIDDLE_ORDER = ["SN", "X1", "ON", "DL"]
# where a core net crosses to the blocks right of the core: SN (left) and RN (right) reach the
# NOR latch in C2c, the precharge's gate channel, which holds no other matched net; so their
# long tracks lie beside PREB only and leave the StrongARM's channels with short shared rows
LINK = {"SN": "C2c", "RN": "C2c"}
SWAP = {a: b for a, b in PAIRS}
SWAP.update({b: a for a, b in PAIRS})

# Rows, bottom to top: (name, n/p, gates 'up'/'down', left chains, core chains, right
# chains). A chain is [region nets], [finger devices or 'dummy']. The tail's two fingers
# sit on the axis of R1, under SAE's jumper.
ROWS = [
    ("R2", "n", "up",
     [],
     [[["OP", "OP", "X2", "T", "X1", "ON", "ON"],
       ["dummy", "XM4", "XM2", "XM1", "XM3", "dummy"]]],
     []),
    ("R1", "n", "down",
     [],
     [[["SN", "VSS"], ["XIA2"]],
      [["ON", "ON", "X1", "T", "VSS", "T", "X2", "OP", "OP"],
       ["dummy", "XM3", "XM1", "XM0", "XM0", "XM2", "XM4", "dummy"]],
      [["VSS", "RN"], ["XIB2"]]],
     [[["QL", "VSS", "QL", "VSS", "QLB", "VSS", "QLB"],
       ["XLA3", "XLA3", "XLA4", "XLB4", "XLB3", "XLB3"]],
      [["VSS", "Q", "VSS", "Q", "VSS"], ["XD2", "XD3", "XD3", "XD3"]]]),
    ("P3", "p", "up",
     [],
     [[["X1", "VDD"], ["XR3"]],
      [["DL", "VDD", "DL", "DLB", "VDD", "DLB"], ["XP1", "XP1", "XPE", "XP2", "XP2"]],
      [["VDD", "X2"], ["XR4"]]],
     []),
    ("P1", "p", "down",
     [],
     [[["VDD", "SN", "VDD"], ["XIA1", "XIA1"]],
      [["VDD", "ON"], ["XR1"]],
      [["ON", "ON", "VDD", "OP", "OP"], ["dummy", "XM5", "XM6", "dummy"]],
      [["OP", "VDD"], ["XR2"]],
      [["VDD", "RN", "VDD"], ["XIB1", "XIB1"]]],
     [[["QL", "LA", "VDD", "LB", "QLB"], ["XLA2", "XLA1", "XLB1", "XLB2"]],
      [["VDD", "Q", "VDD", "Q"], ["XD1", "XD1", "XD1"]]]),
]
# channels: a row's source/drain channel and gate channel; (row, 'sd'|'g') -> name
CHAN = {("R2", "sd"): "C0", ("R2", "g"): "C1a", ("R1", "g"): "C1b", ("R1", "sd"): "C2a",
        ("P3", "sd"): "C2b", ("P3", "g"): "C2c",
        ("P1", "g"): "C3b", ("P1", "sd"): "C4"}
CHANNELS = ["C0", "C1a", "C1b", "C2a", "C2b", "C2c", "C3b", "C4"]
# which member of each split pair takes the row nearer the devices, by channel. A split
# pair's members sit at mirrored rows (row i and n-1-i), so their stubs differ in length in
# each channel; these choices were made by extracting the layout with each one toggled and
# running the offset bench without mismatch at tt (single toggles moved it by -5 .. +9 mV);
# with these the extraction's offset without mismatch was 0.43 mV (the schematic's 0.08 mV) for
# the first sizes of the five-row cell. They are kept for the four-row cell (its channels C2d
# and C3a are gone) and were not toggled again.
FLIP = {"C0": True, "C1a": True, "C1b": True, "C2a": False, "C2b": True, "C2c": False,
        "C3b": False, "C4": True}


def read_devices(path=SPICE):
    """Devices of .subckt rt_sa: name -> dict(d, g, s, b, model, w, l)."""
    devs, inside = {}, False
    for line in open(path):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1] == "rt_sa":
            inside = True
            continue
        if t[0].lower() == ".ends":
            inside = False
        if inside and t[0][0] in "Xx":
            p = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            devs[t[0]] = dict(d=t[1], g=t[2], s=t[3], b=t[4],
                              model=t[5].replace("sky130_fd_pr__", ""),
                              w=float(p["w"]), l=float(p["l"]))
    return devs


def plan_chain(nets, names, devs, count):
    """Check one chain against the schematic; split it where the finger width changes.
    Returns [(kind, w, fingers[(gate, L)], nets)] ([] for an absent optional device)."""
    real = [n for n in names if n != "dummy"]
    missing = [n for n in real if n not in devs]
    if missing:
        raise SystemExit(f"rt_sa.py: {missing} not in {SPICE}: redraw the chain")
    fingers, widths = [], []
    for j, n in enumerate(names):
        if n == "dummy":
            nb = names[j + 1] if j == 0 else names[j - 1]
            fingers.append(("tie", devs[nb]["l"]))
            widths.append(None)
            continue
        d = devs[n]
        if {nets[j], nets[j + 1]} != {d["d"], d["s"]}:
            raise SystemExit(f"rt_sa.py: {n} drawn between {nets[j]} and {nets[j + 1]}, "
                             f"schematic has {d['d']} and {d['s']}")
        if d["b"] != ("VSS" if d["model"].startswith("nfet") else "VDD"):
            raise SystemExit(f"rt_sa.py: {n} bulk {d['b']} model {d['model']}")
        fingers.append((d["g"], d["l"]))
        widths.append(k.snap(d["w"] / count[n]))
    kinds = {devs[n]["model"] for n in real}
    assert len(kinds) == 1, (names, kinds)
    kind = kinds.pop()
    for j in range(len(widths)):
        if widths[j] is None:
            widths[j] = widths[j + 1] if j == 0 else widths[j - 1]
    out, start = [], 0
    for j in range(1, len(fingers) + 1):
        if j == len(fingers) or widths[j] != widths[start]:
            out.append((kind, widths[start], fingers[start:j], nets[start:j + 1]))
            start = j
    return out


def draw_row(cell, chains, x0, gates):
    """Draw chains left to right from x0 with the gate edge at y = 0; returns
    (right end, [(x, net, 'sd'|'g', y_attach)], [diffusion boxes])."""
    side = "top" if gates == "up" else "bottom"
    pins, boxes, x = [], [], x0
    for kind, w, fingers, nets in chains:
        r = k.mos_chain(cell, kind, x, 0.0, w, fingers, nets, side)
        yfar = r["ydiff"][0] if gates == "up" else r["ydiff"][1]
        pins += [(xs, net, "sd", yfar) for xs, net in r["sd"]]
        pins += [(gx, net, "g", gy) for gx, net, gy in
                 [(g[0], g[2], g[1]) for g in r["gates"]]]
        boxes.append((x, r["ydiff"][0], r["x1"], r["ydiff"][1], kind))
        x = r["x1"] + GAP
    return x - GAP, pins, boxes


def assign_rows(ch, spans, core_nets, core_span, flip, xc):
    """Rows of one channel. Matched pairs whose spans lie on opposite sides share a row;
    the others take two rows placed mirror-wise about the middle of the core's rows
    (A ... middle ... B), with the core's single nets and shared pairs in the middle, so each
    member has the same neighbours as its partner. A split pair's two tracks get the same
    span. One row past the core's rows is kept empty over the core's span (GUARD past it);
    the other nets go to the first free row, in order of their left end."""
    first, middle, last = [], [], []
    for n in SELFS:
        # a single core net's track covers the same length on both sides of the axis within
        # the core (it may run further out past the core's edge)
        if n in core_nets:
            a, b = spans[n]
            ia, ib = max(a, core_span[0]), min(b, core_span[1])
            h = max(xc - ia, ib - xc)
            spans[n] = (min(a, xc - h), max(b, xc + h))
    for a, b in PAIRS:
        if a in core_nets and b in core_nets:
            sa, sb = spans[a], spans[b]
            if sa[1] + SPAN <= sb[0] or sb[1] + SPAN <= sa[0]:
                middle.append([a, b])
            else:
                u = (min(sa[0], sb[0]), max(sa[1], sb[1]))
                spans[a] = spans[b] = u
                (last if flip else first).append([a])
                (first if flip else last).insert(0, [b])
        elif a in core_nets or b in core_nets:
            middle.append([a if a in core_nets else b])
    middle.sort(key=lambda g: MIDDLE_ORDER.index(g[0]) if g[0] in MIDDLE_ORDER else 9)
    selfs = [[n] for n in SELFS if n in core_nets]
    if first and len(middle) + len(selfs) > 1:
        # with split pairs the rows read the same from both ends only if a single row sits
        # in the middle: the other shared pairs are split too
        keep = [] if selfs else middle[:1]
        for g in middle[len(keep):]:
            if len(g) == 2:
                a, b = g
                u = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
                spans[a] = spans[b] = u
                (last if flip else first).append([a])
                (first if flip else last).insert(0, [b])
            else:
                selfs.append(g)
        middle = keep
        if len(selfs) > 1:
            raise SystemExit(f"rt_sa.py: {ch} has more than one single core net: {selfs}")
    order = first + middle + selfs + last
    rows, busy = {}, []
    lo, hi = core_span[0] - GUARD, core_span[1] + GUARD
    for r, group in enumerate(order):
        busy.append([(lo, hi)])
        for n in group:
            rows[n] = r
            busy[r].append(spans[n])
    if order:
        busy.append([(lo, hi)])
    for net, (a, b) in sorted(spans.items(), key=lambda t: (t[1][0], t[0])):
        if net in rows:
            continue
        for r, iv in enumerate(busy):
            if all(a >= e + SPAN or b + SPAN <= s_ for s_, e in iv):
                rows[net] = r
                iv.append((a, b))
                break
        else:
            rows[net] = len(busy)
            busy.append([(a, b)])
    return rows, len(busy)


def build(spice=SPICE):
    """Draw rt_sa; returns (gdstk.Cell 'rt_sa', (width, height)) with the origin at the
    lower left corner (VSS rail at the bottom, VDD rail at the top)."""
    devs = read_devices(spice)
    allnames = [n for row in ROWS for part in row[3:] for c in part for n in c[1]]
    count = {n: allnames.count(n) for n in allnames}
    drawn = {n for n in allnames if n != "dummy" and n in devs}
    left = set(devs) - drawn
    if left:
        raise SystemExit(f"rt_sa.py: schematic devices not drawn: {sorted(left)}")
    plans = {}
    for name, _, _, *parts in ROWS:
        plans[name] = [[c for nets, names in part for c in plan_chain(nets, names, devs, count)]
                       for part in parts]
    # --- x: the core centred on xc in every row, the rest to its right
    scratch = gdstk.Cell("scratch")
    wid = {n: [draw_row(scratch, part, 0.0, "up")[0] if part else 0.0 for part in plans[n]]
           for n in plans}
    left_w = max(w[0] for w in wid.values())
    core_half = max(w[1] for w in wid.values()) / 2
    xc = k.snap(X_MARGIN + (left_w + 2 * GUARD if left_w else 0.0) + core_half)
    core_span = (xc - core_half, xc + core_half)
    rowcells, pins, boxes = {}, [], {}
    right = 0.0
    for name, kind, gates, *_ in ROWS:
        rc = gdstk.Cell("row_" + name)
        lp, cp, rp = plans[name]
        x0, p0, b0 = draw_row(rc, lp, k.snap(core_span[0] - 2 * GUARD - wid[name][0]), gates)
        x1, p1, b1 = draw_row(rc, cp, k.snap(xc - wid[name][1] / 2), gates)
        x2, p2, b2 = draw_row(rc, rp, k.snap(core_span[1] + 2 * GUARD), gates)
        right = max(right, x2)
        rowcells[name] = rc
        boxes[name] = b0 + b1 + b2
        for (x, net, what, y), core in ([(p, False) for p in p0] + [(p, True) for p in p1] +
                                        [(p, False) for p in p2]):
            pins.append(dict(ch=CHAN[(name, what)], net=net, x=x, y=y, row=name, core=core))
    width = k.snap(right + X_MARGIN)

    # --- jumpers: the core's (mirror pairs) and the others (right of the core)
    rails = {"VSS", "VDD"}
    nets = sorted({p["net"] for p in pins} - rails)
    core_ch = {n: {p["ch"] for p in pins if p["net"] == n and p["core"]} for n in nets}
    dig_ch = {n: {p["ch"] for p in pins if p["net"] == n and not p["core"]} for n in nets}
    jumpers = []                                  # dict(net, x, chans, top)
    idx = {c: i for i, c in enumerate(CHANNELS)}
    # core jumper slots: slot 0 is the axis (one jumper, for a single net), slot i > 0 the two
    # places xc -+ 0.7 i; each net takes the first slot free over the channels it spans (the
    # core's single nets first, then the matched pairs)
    slots, offs = [], {}
    for n, ok in [(n, False) for n in SELFS] + [(a, True) for a, _ in PAIRS]:
        chs = core_ch.get(n) or set()
        if ok:
            chs = chs | core_ch.get(SWAP[n], set())
        if len(chs) < 2:
            continue
        lo_, hi_ = min(idx[c] for c in chs), max(idx[c] for c in chs)
        i = 0 if not ok else 1
        while any(s_ == i and not (hi_ < a_ or b_ < lo_) for s_, a_, b_ in slots):
            i += 1
        slots.append((i, lo_, hi_))
        offs[n] = CORE_JUMP * i
    for a, b in PAIRS:
        if a not in offs:
            continue
        off = offs[a]
        for n, x in ((a, xc - off), (b, xc + off)):
            if len(core_ch.get(n, ())) > 1 or (n in PORTS and core_ch.get(n)):
                jumpers.append(dict(net=n, x=k.snap(x),
                                    chans=set(core_ch[n]) | ({LINK[n]} if n in LINK else set()),
                                    top=n in PORTS))
                if n in SIDE_PORTS and len(core_ch[n]) < 2:
                    raise SystemExit(f"rt_sa.py: {n} needs a jumper for its label")
    for n in SELFS:
        if n in offs:
            off = offs[n]
            for x in ((xc,) if off == 0 else (xc - off, xc + off)):
                jumpers.append(dict(net=n, x=k.snap(x), chans=set(core_ch[n]), top=False))
    for n in nets:
        d, c = dig_ch[n], core_ch[n]
        if c:
            extra = d - c
            if not extra and not (n in PORTS and not any(j["net"] == n and j["top"]
                                                          for j in jumpers)):
                continue
            link = LINK.get(n) or min(sorted(c, key=idx.get),
                                      key=lambda ch: min(abs(idx[ch] - idx[e])
                                                         for e in (extra or c)))
            chans = extra | {link}
        else:
            if len(d) < 2 and n not in PORTS:
                continue
            chans = set(d)
        xs = sorted(p["x"] for p in pins if p["net"] == n and not p["core"])
        want = xs[len(xs) // 2] if xs else core_span[1] + 2 * GUARD
        cands = sorted((abs(c_ - want), c_) for c_ in
                       [k.snap(want + s * 0.05) for s in range(-600, 601)]
                       if core_span[1] + GUARD <= c_ or X_MARGIN - 0.4 <= c_ <= core_span[0] - GUARD)
        for _, c_ in cands:
            if all(abs(c_ - j["x"]) >= JUMP for j in jumpers):
                jumpers.append(dict(net=n, x=c_, chans=chans,
                                    top=n in PORTS and not any(j["net"] == n and j["top"]
                                                               for j in jumpers)))
                break
        else:
            raise SystemExit(f"rt_sa.py: no room for the jumper of {n}")
    width = k.snap(max(width, max(j["x"] for j in jumpers) + X_MARGIN))

    # --- rows of each channel
    rows, nrows, spans_all = {}, {}, {}
    for ch in CHANNELS:
        spans, core_nets = {}, set()
        for n in nets:
            xs = [p["x"] for p in pins if p["ch"] == ch and p["net"] == n]
            xs += [j["x"] for j in jumpers if j["net"] == n and ch in j["chans"]]
            if not xs:
                continue
            spans[n] = (min(xs) - SPAN, max(xs) + SPAN)
            if ch in core_ch[n] or any(j["net"] == n and ch in j["chans"] and
                                       core_span[0] <= j["x"] <= core_span[1]
                                       for j in jumpers):
                core_nets.add(n)
        rows[ch], nrows[ch] = assign_rows(ch, spans, core_nets, core_span, FLIP[ch], xc)
        spans_all[ch] = spans

    # --- y, bottom up
    def maxw(name):
        return max(b[3] - b[1] for b in boxes[name])
    yrow, ych = {}, {}
    vss0 = 0.74
    base = vss0 + 0.24 + 0.36                       # lowest C0 row
    n0 = max(nrows["C0"], 1)
    ych["C0"] = lambda r, b=base, n=n0: b + (n - 1 - r) * PITCH
    edge = base + (n0 - 1) * PITCH + 0.45 + maxw("R2")
    yrow["R2"] = edge
    gc = edge + k.PC_DIFF + k.CT / 2
    ych["C1a"] = lambda r, g=gc: g + (r + 1) * PITCH
    top1a = gc + nrows["C1a"] * PITCH
    gc1 = top1a + 0.55 + nrows["C1b"] * PITCH
    ych["C1b"] = lambda r, g=gc1: g - (r + 1) * PITCH
    yrow["R1"] = gc1 + k.PC_DIFF + k.CT / 2
    r1top = yrow["R1"] + maxw("R1")
    ych["C2a"] = lambda r, b=r1top + 0.45: b + r * PITCH
    vssm = r1top + 0.45 + (max(nrows["C2a"], 1) - 1) * PITCH + 0.36 + 0.24
    vddm = vssm + 0.90
    base = vddm + 0.24 + 0.36
    n2b = max(nrows["C2b"], 1)
    ych["C2b"] = lambda r, b=base, n=n2b: b + (n - 1 - r) * PITCH
    edge = base + (n2b - 1) * PITCH + 0.45 + maxw("P3")
    yrow["P3"] = edge
    gc = edge + k.PC_DIFF + k.CT / 2
    ych["C2c"] = lambda r, g=gc: g + (r + 1) * PITCH
    top3a = gc + nrows["C2c"] * PITCH
    gc1 = top3a + 0.55 + nrows["C3b"] * PITCH
    ych["C3b"] = lambda r, g=gc1: g - (r + 1) * PITCH
    yrow["P1"] = gc1 + k.PC_DIFF + k.CT / 2
    p1top = yrow["P1"] + maxw("P1")
    ych["C4"] = lambda r, b=p1top + 0.45: b + r * PITCH
    vddt = p1top + 0.45 + (max(nrows["C4"], 1) - 1) * PITCH + 0.36 + 0.24
    height = k.snap(vddt + 0.24 + 0.5)
    rail_of = {("R2", "VSS"): vss0, ("R1", "VSS"): vssm, ("P3", "VDD"): vddm,
               ("P1", "VDD"): vddt}

    cell = gdstk.Cell("rt_sa")
    for name in yrow:
        cell.add(gdstk.Reference(rowcells[name], (0, k.snap(yrow[name]))))
    cell.flatten()
    rect = k.rect
    # rails with their taps, edge straps joining the middle rails to the outer ones
    k.tap(cell, "ptap", 0.3, width - 0.3, vss0)
    k.tap(cell, "ptap", 0.3, width - 0.3, vssm)
    k.tap(cell, "ntap", 0.3, width - 0.3, vddm)
    k.tap(cell, "ntap", 0.3, width - 0.3, vddt)
    for y in (vss0, vssm, vddm, vddt):
        rect(cell, k.MET1, 0, y - 0.24, width, y + 0.24)
    for x in (0.05, width - 0.55):
        rect(cell, k.MET1, x, vss0, x + 0.5, vssm)
        rect(cell, k.MET1, x, vddm, x + 0.5, vddt)
    rect(cell, k.NWELL, 0, vssm + 0.205 + 0.15, width, vddt + 0.205 + k.NWELL_ENC)
    # row implants and npc over each row's span
    for name, kind, gates, *_ in ROWS:
        bx = boxes[name]
        y0 = yrow[name] + min(b[1] for b in bx)
        y1 = yrow[name] + max(b[3] for b in bx)
        impl = k.NSDM if kind == "n" else k.PSDM
        rect(cell, impl, bx[0][0] - k.IMPL_ENC, y0 - k.IMPL_ENC, bx[-1][2] + k.IMPL_ENC,
             y1 + k.IMPL_ENC)
        yc = yrow[name] + (1 if gates == "up" else -1) * (k.PC_DIFF + k.CT / 2)
        rect(cell, k.NPC, bx[0][0], yc - 0.185, bx[-1][2], yc + 0.185)
        # hvtp over the high-threshold pfets' diffusions, 0.18 past them; neighbouring hvt
        # chains of a row share one shape (two shapes would be closer than 0.38 apart)
        groups = []
        for b in bx:
            if b[4].endswith("_hvt"):
                if groups and groups[-1][1] is not None and groups[-1][1] == bx.index(b) - 1:
                    g = groups[-1][0]
                    groups[-1] = ((g[0], min(g[1], b[1]), b[2], max(g[3], b[3])), bx.index(b))
                else:
                    groups.append(((b[0], b[1], b[2], b[3]), bx.index(b)))
        for (x0, ya, x1, yb), _ in groups:
            rect(cell, k.HVTP, x0 - k.HVTP_ENC, yrow[name] + ya - k.HVTP_ENC,
                 x1 + k.HVTP_ENC, yrow[name] + yb + k.HVTP_ENC)

    # stubs and vias
    half = k.M1_W / 2
    for p in pins:
        y0 = p["y"] + yrow[p["row"]]
        if p["net"] in rails:
            rect(cell, k.MET1, p["x"] - half, y0, p["x"] + half, rail_of[(p["row"], p["net"])])
            continue
        yt = ych[p["ch"]](rows[p["ch"]][p["net"]])
        ext = 0.16 if yt < y0 else -0.16
        w = WIRE if abs(yt - y0) > 0.6 else k.M1_W      # a short stub stays wide (no notch)
        rect(cell, k.MET1, p["x"] - w / 2, y0, p["x"] + w / 2, yt - ext)
        k.via1(cell, p["x"], yt)
    # tracks
    for ch in CHANNELS:
        for n, r in rows[ch].items():
            a, b = spans_all[ch][n]
            yt = ych[ch](r)
            rect(cell, k.MET2, a + SPAN - 0.16, yt - WIRE / 2, b - SPAN + 0.16, yt + WIRE / 2)
            # pads closer than 0.6 are joined at their full height (no notch between them)
            xs = sorted({p["x"] for p in pins if p["ch"] == ch and p["net"] == n} |
                        {j["x"] for j in jumpers if j["net"] == n and ch in j["chans"]})
            for xa, xb in zip(xs, xs[1:]):
                if xb - xa < 0.6:
                    rect(cell, k.MET2, xa, yt - k.M2_W / 2, xb, yt + k.M2_W / 2)
    # jumpers
    labelled = set()
    for j in jumpers:
        n, xj = j["net"], j["x"]
        ys = [ych[ch](rows[ch][n]) for ch in j["chans"]]
        for y in ys:
            k.via2(cell, xj, y)
        y1 = height if j["top"] else max(ys) + k.M3_W / 2
        y0 = min(ys) - k.M3_W / 2
        if y1 - y0 < 0.75:                       # met3 area 0.24 um2
            y1 = y0 + 0.75
        rect(cell, k.MET3, xj - 0.15, y0, xj + 0.15, y1)
        if j["top"]:
            k.label(cell, n, "m3", xj, height - 0.2)
            labelled.add(n)
        elif n in SIDE_PORTS and n not in labelled:
            k.label(cell, n, "m3", xj, (y0 + y1) / 2)
            labelled.add(n)
    for n in INNER_LABELS:
        if n in labelled or n not in nets:
            continue
        for ch in CHANNELS:
            if n in rows[ch]:
                a, b = spans_all[ch][n]
                k.label(cell, n, "m2", (a + b) / 2, ych[ch](rows[ch][n]))
                break
    k.label(cell, "VSS", "m1", 0.3, vss0)
    k.label(cell, "VDD", "m1", 0.3, vddt)
    return cell, (width, height)


def main():
    cell, (w, h) = build()
    lib = gdstk.Library("rt_sa", unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.join(ROOT, "build", "layout"), exist_ok=True)
    path = os.path.join(ROOT, "build", "layout", "rt_sa.gds")
    lib.write_gds(path)
    print(f"rt_sa: {w:.3f} x {h:.3f} um = {w * h:.1f} um2 -> {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()

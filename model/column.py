"""Short simulations of the extracted read column rt_col at the bench's corner, in seven decks.

The column is driven as in benches/col.sp: ideal sources on its ports, column 15 selected
(SEL3 high), the write driver and the amplifier idle (WE, SAE low), the precharge released at
0.2 ns (PREB rises in 50 ps), row 15 holding 0 on BL15 and the other rows 1 (.ic). A line that a
deck holds or loads is reached at its inner net through the instance's name (xdut.bl15).

    det_ramp   RBL ramped down and up at VDD and VDD +- 30 mV: where the detector's trip lies
    det        the detector's DC transfer over that window (V_trip, Vsw = VDD - V_trip)
    dc         DC currents at each line's level and each wordline level, on slow ramps of the
               line's source: I_rep(v, w) of the k replica cells (their pull-downs' gate tied
               to VDD in rt_replica), I_cell(v, w) of row 15's cell on BL15,
               BLB15's own; the selected mux legs' currents I_mux(v_BL, v_BL - v_DL) with DL
               held by a source that follows BL
    ramps      charge over swing: a constant current from a line from TW on: RBL at the k
               replica cells' own current at every code (C_RBL(code, v) at speed) and at 100 uA
               a code step (static C_RBL(code)); BL15 at the cell's own current; BL15 and BLB15
               at 10 uA with column 15 selected and not (Cbit, C_DL over the whole swing)
               (two decks: ramps, ramps_rbl)
    kick       the three lines held at their precharged levels while RWL and WL15 rise: the
               charge the wordlines' edge pushes into each line
    reads      the reference: WL15 and RWL rise together at TW (t_res = 0), the split
               BLB15 - BL15 (and DLB - DL) when RBL falls through V_trip, at every code
"""
import numpy as np

from .spice import SimError, read_table

TW = 0.6e-9      # wordlines' (or a ramp's current) start; the precharge is released at 0.2 ns
NW = 10          # wordline levels in the DC tables
DV = 0.02        # line step in the DC tables (V)
DMUX = 0.25      # the mux tables' span of BL - DL (V)
TR = 50e-12      # wordlines' edge, as in benches/col.sp
NMUX = 10        # levels of d on each side of 0 in the mux tables
DMUXV = 0.05     # line step in the mux tables (V)
TRAMP = 200e-9   # a DC table's ramp, each way (about 11 mV/ns on RBL)
TDET = 150e-9    # the detector's locating ramp, each way (about 6 mV/ns)
NDET = 150       # ... in at least this many time steps
THOLD = 2e-9     # a table's line held at its top before each triangle (the level steps at its half)
RMARGIN = 0.1    # the ramps overshoot the tables' ends by this (V)


def ports(code, sel=1):
    """Sources on rt_col's ports and the instance; TRIM = code; column 15 selected if sel."""
    b = [(code >> k) & 1 for k in range(3)]
    return f"""VDD vdd 0 {{vdd}}
VT0 t0 0 {{vdd*{b[0]}}}
VT1 t1 0 {{vdd*{b[1]}}}
VT2 t2 0 {{vdd*{b[2]}}}
VSEL3 sel3 0 {{vdd*{sel}}}
VSELB3 selb3 0 {{vdd*{1 - sel}}}
VSEL0 sel0 0 0
VSELB0 selb0 0 {{vdd}}
VWE we 0 0
VSAE sae 0 0
VD d 0 0
VB12 bl12 0 {{vdd}}
VB13 bl13 0 {{vdd}}
VB14 bl14 0 {{vdd}}
VWL14 wl14 0 0
XDUT bl12 bl12 bl13 bl13 bl14 bl14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 preb sel3 sel0 sel0
+ sel0 selb3 selb0 selb0 selb0 we sae d q rwl t2 t1 t0 rdone vdd vdd vdd 0 rt_col
CQ q 0 20f
"""


def cells_ic(sp):
    """Row 15 holds 0 on BL15, the other rows 1, the amplifier's latch a defined state."""
    lines = [f".ic v({sp.node('xc15.q')})=0 v({sp.node('xc15.qb')})={{vdd}}"]
    for r in range(15):
        lines.append(f".ic v({sp.node(f'xc{r}.q')})={{vdd}} v({sp.node(f'xc{r}.qb')})=0")
    lines.append(f".ic v({sp.node('xsa.ql')})=0 v({sp.node('xsa.qlb')})={{vdd}}")
    return "\n".join(lines)


def wordline(t, vdd):
    """The decks' wordline (WL15 and RWL): 0 until TW, then a TR ramp to VDD."""
    return np.clip((np.asarray(t) - TW) / TR, 0.0, 1.0) * vdd


def triangle(t0, hold, ramp, top, lo, n):
    """PWL points of n triangles: held at top for `hold`, down to lo and back up, `ramp` each way.
    Returns (points, [(t_down_start, t_turn, t_up_end)] per triangle)."""
    pts, segs, t = [(t0, top)], [], t0
    for _ in range(n):
        t += hold
        pts.append((t, top))
        segs.append((t, t + ramp, t + 2 * ramp))
        pts += [(t + ramp, lo), (t + 2 * ramp, top)]
        t += 2 * ramp
    return pts, segs


def pwl(pts):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6f}" for t, v in pts) + ")"


def steps(segs, levels, hold, first):
    """PWL points of a staircase from `first` at 0: levels[j] from `hold` before triangle j's
    start (1 ps edge)."""
    pts = [(0.0, first)]
    for (ta, _, _), lv in zip(segs, levels):
        pts += [(ta - hold, pts[-1][1]), (ta - hold + 1e-12, lv)]
    return pts


def on_grid(t, v, i, seg, grid, edge):
    """A source's current on a line's grid from one triangle: the mean of the falling and the
    rising ramp at each level (the line's own C dv/dt takes the opposite sign on the two and
    cancels). `edge`: time cut at each end of each ramp (the turns)."""
    ta, tm, tb = seg
    out = []
    for lo_t, hi_t in ((ta + edge, tm - edge), (tm + edge, tb - edge)):
        m = (t >= lo_t) & (t <= hi_t)
        vv, ii = v[m], i[m]
        o = np.argsort(vv)
        if vv[o][0] > grid[0] + 1e-6 or vv[o][-1] < grid[-1] - 1e-6:
            raise SimError(f"ramp {vv.min():.3f}..{vv.max():.3f} V does not span the table's "
                           f"{grid[0]:.3f}..{grid[-1]:.3f} V")
        out.append(np.interp(grid, vv[o], ii[o]))
    return (out[0] + out[1]) / 2


def detector(sp, vdds):
    """The detector's DC transfer, RBL held and RWL low: V_trip where RDONE crosses half the
    supply, at each supply in vdds, by a DC sweep of RBL in 2 mV steps (down, on the grid of a
    sweep from 0.75 VDD) over a window found first on a ramp.

    A DC sweep over the whole 0.75 .. 0.25 VDD took 1 min a supply at ff under the project's
    ngspice settings (each point fell back to gmin stepping), and a ramp alone does not give the
    DC trip: near it the chain's gain is some hundreds, its output follows a ramp late, and at
    sf RBL at RDONE's crossing on a 2 mV/ns ramp down and back up lay 12.6 mV apart, their mean
    0.65 mV from the DC trip (tt 4.6 mV apart). So RBL is ramped down and up (TDET each way,
    at most 1/NDET of the way between time points) first; RDONE's crossings on the two ramps
    bracket the DC trip (its output is late both ways), and the DC sweep covers them and, beyond
    them, a time step's travel and a grid step.
    """
    rbl = sp.node("xrep.rbl")
    tstop = THOLD + 2 * TDET
    held = ports_param() + """VPREB preb 0 {vdd}
VRWL rwl 0 0
VWL wl15 0 0
"""
    body = held + (f"VR {rbl} 0 PWL(0 {{0.75*vdd}} {THOLD:.4g} {{0.75*vdd}} {THOLD + TDET:.4g} "
                   f"{{0.25*vdd}} {tstop:.4g} {{0.75*vdd}})\n")
    ctl = []
    for k, v in enumerate(vdds):
        ctl += [f"alterparam vdd={v:.6f}", "reset", f"save v(rdone) v({rbl})",
                f"tran {TDET / NDET:.4g} {tstop:.4g} 0 {TDET / NDET:.4g}", f"write det_ramp{k}.raw"]
    sp.run("det_ramp", body, "\n".join(ctl))
    windows = []
    for k, v in enumerate(vdds):
        d = sp.raw(f"det_ramp{k}")
        t, x, y = d["time"], d[f"v({rbl})"], d["v(rdone)"]
        cross = []
        for m in ((t > THOLD) & (t <= THOLD + TDET), t > THOLD + TDET):
            c = crossings(x[m], y[m], v / 2)
            if len(c) != 1:
                raise SimError(f"detector at {v} V: RDONE crosses VDD/2 {len(c)} times on a ramp of RBL")
            cross.append(c[0])
        # on the 2 mV grid from 0.75 VDD down
        pad = 0.5 * v / NDET + 0.002
        n_hi = int(np.floor((0.75 * v - max(cross) - pad) / 0.002))
        n_lo = int(np.ceil((0.75 * v - min(cross) + pad) / 0.002))
        windows.append((0.75 * v - 0.002 * max(n_hi, 0), 0.75 * v - 0.002 * min(n_lo, int(0.5 * v / 0.002))))
    body = held + f"VR {rbl} 0 DC {{vdd}}\n"
    ctl = []
    for k, v in enumerate(vdds):
        ctl += [f"alterparam vdd={v:.6f}", "reset",
                f"dc VR {windows[k][0]:.5f} {windows[k][1]:.5f} -0.002", f"wrdata det{k}.txt v(rdone)"]
    sp.run("det", body, "\n".join(ctl))
    trips = []
    for k, v in enumerate(vdds):
        a = read_table(f"{sp.dir}/det{k}.txt")
        c = crossings(a[:, 0], a[:, 1], v / 2)
        if len(c) != 1:
            raise SimError(f"detector at {v} V: RDONE crosses VDD/2 {len(c)} times in its DC sweep "
                           f"{windows[k][0]:.4f} .. {windows[k][1]:.4f} V")
        trips.append(c[0])
    return trips


def crossings(x, y, level):
    """x where y crosses level (either way), linear between neighbouring points."""
    i = np.nonzero((y[:-1] - level) * (y[1:] - level) < 0)[0]
    return [x[j] + (level - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j]) for j in i]


def dc(sp, vdd, vdds):
    """The detector's DC transfer at each supply in vdds (detector()), then the DC currents.

    Row 15's QB is held at VDD, as its pull-up holds it through a read: at ff, BL15 held 0.3 V
    above VDD with the wordline fully on flipped the cell in the sweep, and every later point
    read 8.5 uA instead of the cell's current.
    Currents (at vdd): I_rep(v, w) of the K replica cells (their pull-downs' gate tied to VDD
    in rt_replica), I_cell(v, w) of row 15's cell on BL15 and BLB15's own current,
    each line from 0.6 V above VDD (the wordlines' edges lift the lines there) down past where
    the reads take it, wordline 0..VDD in NW steps; the selected mux legs' currents
    I_mux(v_BL, v_BL - v_DL), DL held at BL - d, d = -DMUX .. DMUX, wordlines low. The current
    drawn from a line is positive.

    Each table is taken on slow triangular ramps of the line's source in one transient, not a
    DC sweep: under the project's ngspice settings (ngbehavior=hsa) every DC point of the column
    at ff, -40 C fell back to gmin stepping, and these sweeps took about 11 of the bench's
    15.6 CPU-min there. The three lines ramp together (they share no device: BL15's and BLB15's access
    devices end on Q, pulled down by the cell, and on QB, held), one triangle a wordline level
    (TRAMP each way, RBL about 11 mV/ns); then BL15 and BLB15 again, wordlines low, one
    triangle a level of d. A line's current at a level is the mean of its falling and rising
    ramps, where its own C dv/dt (and its coupling to the lines moving with it) takes opposite
    signs. Against the DC sweeps (ff and tt): the replica cells' table within 0.2-0.5 uA below
    VDD + 0.4 V (up to 4 uA in the top 0.1 V, where junctions to the well conduct and lag the
    ramp; the cells there draw 1-2 mA at the full wordline), the cell's and BLB15's within
    0.01 uA, the mux legs' within 0.11 uA of 200-300 uA. At fs (105 C) the cell's reads 0.08 uA
    (0.43 %) low at BL15 = VDD and the mux legs' up to 2.2 uA off at BL15 = VDD + 0.2 V with DL
    0.25 V above it, the same on 50 to 1000 ns ramps: what leaks into the column's unheld nodes
    settles in a DC sweep and not in a read or on a ramp.
    Returns (V_trip at each supply, {"rep", "bl", "blb": Table2, "mux", "muxb": MuxTable}).
    """
    trips = detector(sp, vdds)
    rbl, bl, blb, dl, dlb = (sp.node(n) for n in ("xrep.rbl", "bl15", "blb15", "dl", "dlb"))
    dw = vdd / (NW - 1)
    wl = [j * dw for j in range(NW)]
    dmux = np.linspace(-DMUX, DMUX, 2 * NMUX + 1)
    span = {"rep": (vdd + 0.6, 0.2 * vdd, DV), "bl": (vdd + 0.3, 0.3, DV), "blb": (vdd + 0.3, vdd - 0.4, DV),
            "mux": (vdd + 0.2, 0.3, DMUXV), "muxb": (vdd + 0.2, 0.3, DMUXV)}
    grid = {key: np.arange(int((top - lo) / dv + 1e-6) + 1)[::-1] * -dv + top
            for key, (top, lo, dv) in span.items()}
    # phase A: RBL, BL15, BLB15 together, a wordline level a triangle; the ramps overshoot the
    # tables' ends by RMARGIN so that the turns fall outside them
    src = {}
    segs_a = None
    for key, name in (("rep", "VR"), ("bl", "VBL"), ("blb", "VBLB")):
        top, lo, _ = span[key]
        pts, segs_a = triangle(0.0, THOLD, TRAMP, top + RMARGIN, lo - RMARGIN, NW)
        src[name] = pts
    t_b = segs_a[-1][2]
    # time points: RBL, the fastest line, moves a table step (DV) between them in phase A; the
    # mux ramps' length makes BL15 move half a mux step (DMUXV / 2) between them in phase B
    hmax = TRAMP * DV / (span["rep"][0] - span["rep"][1] + 2 * RMARGIN)
    tmux = hmax * (span["mux"][0] - span["mux"][1] + 2 * RMARGIN) / (DMUXV / 2)
    # phase B: BL15 and BLB15 (RBL held), wordlines low, DL and DLB held at the line - d
    top, lo, _ = span["mux"]
    pts_b, segs_b = triangle(t_b, THOLD, tmux, top + RMARGIN, lo - RMARGIN, len(dmux))
    for name in ("VBL", "VBLB"):
        src[name] = src[name] + pts_b[1:]
    src["VR"] = src["VR"] + [(segs_b[-1][2], src["VR"][-1][1])]
    wpts = steps(segs_a, wl, THOLD / 2, wl[0]) + [(t_b, wl[-1]), (t_b + 1e-12, 0.0)]
    dpts = steps(segs_b, list(dmux), THOLD / 2, 0.0)
    tstop = segs_b[-1][2]
    body = ports_param() + f"""VPREB preb 0 {{vdd}}
VRWL rwl 0 {pwl(wpts)}
VWL wl15 0 {pwl(wpts)}
VR {rbl} 0 {pwl(src['VR'])}
VBL {bl} 0 {pwl(src['VBL'])}
VBLB {blb} 0 {pwl(src['VBLB'])}
EDL ndl 0 {bl} 0 1
VDLT ndl {dl} {pwl(dpts)}
EDLB ndlb 0 {blb} 0 1
VDLBT ndlb {dlb} {pwl(dpts)}
VQB {sp.node('xc15.qb')} 0 DC {{vdd}}
.nodeset v({sp.node('xc15.q')})=0
"""

    ctl = [f"save v({rbl}) v({bl}) v({blb}) i(vr) i(vbl) i(vblb) i(vdlt) i(vdlbt)",
           f"tran {hmax:.4g} {tstop:.6g} 0 {hmax:.4g}", "write dc.raw"]
    sp.run("dc", body, "\n".join(ctl))
    d = sp.raw("dc")
    t = d["time"]
    line = {"rep": (rbl, "vr"), "bl": (bl, "vbl"), "blb": (blb, "vblb")}
    out = {}

    def edge(key, ramp):
        """the time a line takes to travel half its overshoot: cut at each end of a ramp"""
        return RMARGIN / 2 * ramp / (span[key][0] - span[key][1] + 2 * RMARGIN)

    for key, (node, s) in line.items():
        # the source feeds what the line's devices draw: ngspice's i(V) < 0
        i = np.array([-on_grid(t, d[f"v({node})"], d[f"i({s})"], seg, grid[key], edge(key, TRAMP))
                      for seg in segs_a])
        out[key] = Table2(grid[key], np.array(wl), i)
    for key, node, s in (("mux", bl, "vdlt"), ("muxb", blb, "vdlbt")):
        # i(VDLT) flows into DL: the leg's current from BL to DL is its negative
        i = np.array([-on_grid(t, d[f"v({node})"], d[f"i({s})"], seg, grid[key], edge(key, tmux))
                      for seg in segs_b])
        out[key] = MuxTable(grid[key], dmux, i.T)
    return trips, out


class MuxTable:
    """I(v, d = v - u): the selected mux leg's current from BL (v) to DL (u), bilinear, d
    clipped to the table."""

    def __init__(self, vb, d, i):
        self.vb, self.d, self.i = vb, d, i

    def __call__(self, vb, vd):
        d = float(np.clip(vb - vd, self.d[0], self.d[-1]))
        j = int(np.clip(np.searchsorted(self.vb, vb) - 1, 0, len(self.vb) - 2))
        f = float(np.clip((vb - self.vb[j]) / (self.vb[j + 1] - self.vb[j]), 0.0, 1.0))
        return (1 - f) * np.interp(d, self.d, self.i[j]) + f * np.interp(d, self.d, self.i[j + 1])


class Table2:
    """I(v, w): a line's DC current at line level v and wordline level w (bilinear)."""

    def __init__(self, v, w, i):
        self.v, self.w, self.i = v, w, i

    def __call__(self, v, w):
        j = int(np.clip(np.searchsorted(self.w, w) - 1, 0, len(self.w) - 2))
        f = float(np.clip((w - self.w[j]) / (self.w[j + 1] - self.w[j]), 0.0, 1.0))
        return (1 - f) * np.interp(v, self.v, self.i[j]) + f * np.interp(v, self.v, self.i[j + 1])


def ramps(sp, name, specs):
    """Charge-over-swing runs in one deck: specs = [(label, code, sel, irbl, ibl, tstop, step)].

    From the precharge's release (0.2 ns) the lines float; at TW a constant current (10 ps
    edge) is drawn from RBL (irbl) or BL15 (ibl). Returns {label: {t, rbl, bl, blb}}.
    """
    rbl, bl = sp.node("xrep.rbl"), sp.node("bl15")
    body = ports_param() + f"""VPREB preb 0 PWL(0 0 0.2n 0 0.25n {{vdd}})
VRWL rwl 0 0
VWL wl15 0 0
IRBL {rbl} 0 DC 0 PWL(0 0 {TW:.4g} 0 {TW + 10e-12:.4g} {{irbl}})
IBL {bl} 0 DC 0 PWL(0 0 {TW:.4g} 0 {TW + 10e-12:.4g} {{ibl}})
IBLB {sp.node('blb15')} 0 DC 0 PWL(0 0 {TW:.4g} 0 {TW + 10e-12:.4g} {{iblb}})
""" + cells_ic(sp)
    nodes = ("xrep.rbl", "bl15", "blb15", "dl")
    save = "save " + " ".join(f"v({sp.node(n)})" for n in nodes)
    ctl = []
    for lab, code, sel, irbl, ibl, tstop, step, *more in specs:
        extra = dict(more[0]) if more else {}
        ctl += [f"alterparam code={code}", f"alterparam sel={sel}", f"alterparam irbl={irbl:.6g}",
                f"alterparam ibl={ibl:.6g}"]
        ctl += [f"alterparam iblb={extra.get('iblb', 0):.6g}"]
        # after reset: reset drops an earlier save, and every vector of the column was written
        ctl += ["reset", save, f"tran {step:.3g} {tstop:.4g}",
                f"write {name}_{lab}.raw"]
    sp.run(name, body, "\n".join(ctl))
    out = {}
    for lab, *_ in specs:
        d = sp.raw(f"{name}_{lab}")
        out[lab] = {"t": d["time"], "rbl": d[f"v({rbl})"], "bl": d[f"v({bl})"],
                    "blb": d[f"v({sp.node('blb15')})"], "dl": d[f"v({sp.node('dl')})"]}
    return out


def ports_param():
    """As ports(), with the code, the selection and the ramp currents as parameters."""
    return """.param code=0 sel=1 irbl=0 ibl=0 iblb=0
VDD vdd 0 {vdd}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
VSEL3 sel3 0 {vdd*sel}
VSELB3 selb3 0 {vdd*(1-sel)}
VSEL0 sel0 0 0
VSELB0 selb0 0 {vdd}
VWE we 0 0
VSAE sae 0 0
VD d 0 0
VB12 bl12 0 {vdd}
VB13 bl13 0 {vdd}
VB14 bl14 0 {vdd}
VWL14 wl14 0 0
XDUT bl12 bl12 bl13 bl13 bl14 bl14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 preb sel3 sel0 sel0
+ sel0 selb3 selb0 selb0 selb0 we sae d q rwl t2 t1 t0 rdone vdd vdd vdd 0 rt_col
CQ q 0 20f
"""


def kick(sp, vdd, v0):
    """Lines held at their precharged levels v0 = {rbl, bl, blb} while RWL and WL15 rise.

    The precharge is off and the lines are held from the start, so the wordlines rise at
    TK = 20 ps. Returns the time from the wordlines' start and each held source's current
    (positive: charge pushed into the line).
    """
    rbl, bl, blb = (sp.node(n) for n in ("xrep.rbl", "bl15", "blb15"))
    tk = 20e-12
    body = ports(0) + f"""VPREB preb 0 {{vdd}}
VRWL rwl 0 PWL(0 0 {tk:.4g} 0 {tk + TR:.4g} {{vdd}})
VWL wl15 0 PWL(0 0 {tk:.4g} 0 {tk + TR:.4g} {{vdd}})
VR {rbl} 0 DC {v0['rbl']:.6f}
VBL {bl} 0 DC {v0['bl']:.6f}
VBLB {blb} 0 DC {v0['blb']:.6f}
""" + cells_ic(sp)
    sp.run("kick", body, f"save i(vr) i(vbl) i(vblb)\ntran 0.5p {tk + 0.3e-9:.4g}\nwrite kick.raw")
    d = sp.raw("kick")
    return {"t": d["time"] - tk, "rbl": d["i(vr)"], "bl": d["i(vbl)"], "blb": d["i(vblb)"]}


def reads(sp, name, vtrip, tstops):
    """The reference reads, one deck: tstops = {code: tstop}. From the precharge's release
    WL15 and RWL rise together at TW (t_res = 0); the split BLB15 - BL15 (and DLB - DL) when
    RBL falls through V_trip. Returns {code: {t_trip, split, split_dl}}, None for a code
    whose RBL has not reached V_trip by its tstop.
    """
    nodes = ("xrep.rbl", "bl15", "blb15", "dl", "dlb")
    body = ports_param() + f"""VPREB preb 0 PWL(0 0 0.2n 0 0.25n {{vdd}})
VRWL rwl 0 PWL(0 0 {TW:.4g} 0 {TW + TR:.4g} {{vdd}})
VWL wl15 0 PWL(0 0 {TW:.4g} 0 {TW + TR:.4g} {{vdd}})
""" + cells_ic(sp)
    save = "save " + " ".join(f"v({sp.node(n)})" for n in nodes)
    ctl = []
    for c, tstop in tstops.items():
        ctl += [f"alterparam code={c}", "reset", save, f"tran 2p {tstop:.4g}", f"write {name}_{c}.raw"]
    sp.run(name, body, "\n".join(ctl))
    out = {}
    for c in tstops:
        d = sp.raw(f"{name}_{c}")
        t = d["time"]
        v = {n: d[f"v({sp.node(n)})"] for n in nodes}
        r = v["xrep.rbl"]
        m = np.nonzero((t[:-1] >= TW) & (r[:-1] > vtrip) & (r[1:] <= vtrip))[0]
        if len(m) == 0:
            out[c] = None
            continue
        i = m[0]
        tt = t[i] + (vtrip - r[i]) * (t[i + 1] - t[i]) / (r[i + 1] - r[i])
        at = {n: float(np.interp(tt, t, v[n])) for n in nodes}
        out[c] = {"t_trip": tt - TW, "split": at["blb15"] - at["bl15"],
                  "split_dl": at["dlb"] - at["dl"], "bl": at["bl15"], "blb": at["blb15"]}
    return out

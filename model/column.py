"""Short simulations of the extracted read column rt_col at the bench's corner, in five decks.

The column is driven as in benches/col.sp: ideal sources on its ports, column 15 selected
(SEL3 high), the write driver and the amplifier idle (WE, SAE low), the precharge released at
0.2 ns (PREB rises in 50 ps), row 15 holding 0 on BL15 and the other rows 1 (.ic). A line that a
deck holds or loads is reached at its inner net through the instance's name (xdut.bl15).

    dc         the detector's DC transfer at VDD and VDD +- 30 mV (V_trip, Vsw = VDD - V_trip);
               DC currents at each line's level and each wordline level: I_rep(v, w) of the k
               replica cells (their pull-downs' gate RDONEB held at VDD, as it is until the
               trip), I_cell(v, w) of row 15's cell on BL15, BLB15's own; the selected mux legs'
               currents I_mux(v_BL, v_BL - v_DL) with DL held by a source that follows BL
    ramps      charge over swing: a constant current from a line from TW on: RBL at the k
               replica cells' own current at every code (C_RBL(code, v) at speed) and at 100 uA
               a code step (static C_RBL(code)); BL15 at the cell's own current; BL15 and BLB15
               at 10 uA with column 15 selected and not (Cbit, C_DL over the whole swing)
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
+ sel0 selb3 selb0 selb0 selb0 we sae d q rwl t2 t1 t0 rdone vdd 0 rt_col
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


def dc(sp, vdd, vdds):
    """One deck of DC sweeps: the detector's transfer at each supply in vdds, then the currents.

    Detector: RBL held, RWL low; V_trip is the RBL level at which RDONE crosses half the supply.
    Row 15's QB is held at VDD, as its pull-up holds it through a read: at ff, BL15 held 0.3 V
    above VDD with the wordline fully on flipped the cell in the sweep, and every later point
    read 8.5 uA instead of the cell's current.
    Currents (at vdd): I_rep(v, w) of the K replica cells (their pull-downs' gate RDONEB held at
    VDD, as it is until the trip), I_cell(v, w) of row 15's cell on BL15 and BLB15's own current,
    each line from 0.6 V above VDD (the wordlines' edges lift the lines there) down past where
    the reads take it, wordline 0..VDD in NW steps. The current drawn from a line is positive.
    Returns (V_trip at each supply, {"rep": total of the K cells, "bl", "blb": Table2}).
    """
    rbl, bl, blb, rdoneb, dl, dlb = (sp.node(n) for n in ("xrep.rbl", "bl15", "blb15", "xrep.rdoneb",
                                                          "dl", "dlb"))
    body = ports_param() + f"""VPREB preb 0 {{vdd}}
VRWL rwl 0 0
VWL wl15 0 0
VR {rbl} 0 DC {{vdd}}
VFB {rdoneb} 0 DC {{vdd}}
VBL {bl} 0 DC {{vdd}}
VBLB {blb} 0 DC {{vdd}}
EDL ndl 0 {bl} 0 1
VDLT ndl {dl} DC 0
EDLB ndlb 0 {blb} 0 1
VDLBT ndlb {dlb} DC 0
VQB {sp.node('xc15.qb')} 0 DC {{vdd}}
.nodeset v({sp.node('xc15.q')})=0
"""
    ctl = ["save v(rdone) i(vr) i(vbl) i(vblb) i(vdlt) i(vdlbt)"]
    for k, v in enumerate(vdds):
        ctl += [f"alterparam vdd={v:.6f}", "reset",
                f"dc VR {0.75 * v:.5f} {0.25 * v:.5f} -0.002", f"wrdata det{k}.txt v(rdone)"]
    ctl += [f"alterparam vdd={vdd:.6f}", "reset"]
    dw = vdd / (NW - 1)
    for key, src, wsrc, top, lo in (("rep", "VR", "VRWL", vdd + 0.6, 0.2 * vdd),
                                    ("bl", "VBL", "VWL", vdd + 0.3, 0.3),
                                    ("blb", "VBLB", "VWL", vdd + 0.3, vdd - 0.4)):
        ctl += [f"dc {src} {top:.4f} {lo:.4f} -{DV} {wsrc} 0 {vdd:.5f} {dw:.6f}",
                f"wrdata cur_{key}.txt i({src.lower()})"]
    # the mux legs: DL held at BL - d (d = -DMUX .. DMUX), wordline low; BL swept down from
    # 0.2 V above VDD in the inner loop (each point starts from its neighbour's solution: at ff
    # an outer sweep of BL up to VDD + 0.6 V with DL 0.3 V above it stalled in gmin stepping)
    btop = vdd + 0.2
    for key, src, dsrc in (("mux", "VBL", "VDLT"), ("muxb", "VBLB", "VDLBT")):
        ctl += [f"dc {src} {btop:.4f} 0.3 -0.05 {dsrc} {-DMUX} {DMUX} {DMUX / 10}",
                f"wrdata cur_{key}.txt i({dsrc.lower()})"]
    sp.run("dc", body, "\n".join(ctl))
    trips = []
    for k, v in enumerate(vdds):
        a = read_table(f"{sp.dir}/det{k}.txt")
        x, y = a[:, 0], a[:, 1]
        i = np.nonzero((y[:-1] < v / 2) & (y[1:] >= v / 2))[0]
        if len(i) != 1:
            raise SimError(f"detector at {v} V: RDONE crosses VDD/2 {len(i)} times")
        i = i[0]
        trips.append(x[i] + (v / 2 - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))
    out = {}
    for key in ("rep", "bl", "blb"):
        a = read_table(f"{sp.dir}/cur_{key}.txt")
        if len(a) % NW:
            raise SimError(f"cur_{key}.txt: {len(a)} rows, not a multiple of {NW}")
        nv = len(a) // NW
        v = a[:nv, 0][::-1]
        # the source feeds what the line's devices draw: ngspice's i(V) < 0
        i = -a[:, 1].reshape(NW, nv)[:, ::-1]
        out[key] = Table2(v, np.linspace(0, vdd, NW), i)
    for key in ("mux", "muxb"):
        a = read_table(f"{sp.dir}/cur_{key}.txt")
        nd = 21
        if len(a) % nd:
            raise SimError(f"cur_{key}.txt: {len(a)} rows, not a multiple of {nd}")
        nb = len(a) // nd
        vb = a[:nb, 0][::-1]
        d = np.linspace(-DMUX, DMUX, nd)
        # i(VDLT) flows into DL: the leg's current from BL to DL is its negative
        out[key] = MuxTable(vb, d, -a[:, 1].reshape(nd, nb)[:, ::-1].T)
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
    ctl = ["save " + " ".join(f"v({sp.node(n)})" for n in nodes)]
    for lab, code, sel, irbl, ibl, tstop, step, *more in specs:
        extra = dict(more[0]) if more else {}
        ctl += [f"alterparam code={code}", f"alterparam sel={sel}", f"alterparam irbl={irbl:.6g}",
                f"alterparam ibl={ibl:.6g}"]
        ctl += [f"alterparam iblb={extra.get('iblb', 0):.6g}"]
        ctl += ["reset", f"tran {step:.3g} {tstop:.4g}",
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
+ sel0 selb3 selb0 selb0 selb0 we sae d q rwl t2 t1 t0 rdone vdd 0 rt_col
CQ q 0 20f
"""


def kick(sp, vdd, v0):
    """Lines held at their precharged levels v0 = {rbl, bl, blb} while RWL and WL15 rise.

    The precharge is off and the lines are held from the start, so the wordlines rise at
    TK = 20 ps. Returns the time from the wordlines' start and each held source's current
    (positive: charge pushed into the line).
    """
    rbl, bl, blb, rdoneb = (sp.node(n) for n in ("xrep.rbl", "bl15", "blb15", "xrep.rdoneb"))
    tk = 20e-12
    body = ports(0) + f"""VPREB preb 0 {{vdd}}
VRWL rwl 0 PWL(0 0 {tk:.4g} 0 {tk + TR:.4g} {{vdd}})
VWL wl15 0 PWL(0 0 {tk:.4g} 0 {tk + TR:.4g} {{vdd}})
VR {rbl} 0 DC {v0['rbl']:.6f}
VFB {rdoneb} 0 DC {vdd}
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
    ctl = ["save " + " ".join(f"v({sp.node(n)})" for n in nodes)]
    for c, tstop in tstops.items():
        ctl += [f"alterparam code={c}", "reset", f"tran 2p {tstop:.4g}", f"write {name}_{c}.raw"]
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

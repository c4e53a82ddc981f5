"""SKY130 drawing layers (GDS layer, datatype) for the read column's gdstk scripts.

Layer numbers are the kit's own (sky130A/libs.tech/klayout/tech/sky130A.map and the kit's
layer table). Only the layers the drawn blocks use are named. Device and contact helpers are
added below this table by the blocks that need them.
"""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVTP = (78, 44)

# text labels of nets (drawn on the metal they name) and pin shapes
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
LI1_PIN = (67, 16)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)
MET3_PIN = (70, 16)

# ---------------------------------------------------------------------------------------------
# Device and wiring helpers (plain gdstk). Sizes in um; every coordinate is snapped to the
# 5 nm grid. The rule values below are the kit's (KLayout sky130A_mr.drc and Magic's
# sky130A.tech), with the margins that the sense amplifier needed to pass both; names in
# brackets are the rule names.
# ---------------------------------------------------------------------------------------------
import math

import gdstk

GRID = 0.005

CT = 0.17            # licon and mcon side [licon.1, ct.1]
CT_SP = 0.17         # licon spacing [licon.2]
MCON_SP = 0.19       # mcon spacing [ct.2]
GATE_CT = 0.055      # licon on diff to gate [licon.11]
DIFF_ENC = 0.06      # diff around licon, the end direction [licon.5c]
END_SD = 0.29        # end source/drain: 0.055 + 0.17 + 0.06, rounded up
SD_SAME = 0.28       # inner source/drain between two fingers of one gate group
SD_SPLIT = 0.34      # inner source/drain between two gate groups (keeps 0.27 heads 0.21 apart)
ENDCAP = 0.13        # poly past diff [poly.8]
PC_DIFF = 0.28       # poly licon bottom above the diff edge (pc to pdiff 0.235 in Magic;
                     # 0.28 also keeps the gate's li pad 0.17 from the source/drain li)
PC_HEAD = 0.27       # poly head around a 0.17 licon: 0.05 a side [licon.8]
PC_ENC = 0.08        # poly and li past a licon in one direction [licon.8a, li.5]
NPC_ENC = 0.10       # npc around a poly licon
IMPL_ENC = 0.125     # nsdm/psdm around diff or tap [nsd.3, psd.3]
NWELL_ENC = 0.18     # nwell around pdiff and ntap [nwell.5]
HVTP_ENC = 0.18      # hvtp around the pfet's diff [hvtp.4]
M1_W = 0.26          # met1 stub: via1 0.15 + 2 x 0.055 [via.4a]
VIA1_SZ = 0.15       # via1 [via.1a]
VIA2_SZ = 0.20       # via2 [via2.1a]
M2_W = 0.26          # met2 track: via1 0.15 + 2 x 0.055 [m2.4]
M3_W = 0.33          # met3 jumper: via2 0.2 + 2 x 0.065 [met3.4]

KINDS = {
    # kind: (implant, in nwell, hvtp)
    "nfet_01v8": (NSDM, False, False),
    "pfet_01v8": (PSDM, True, False),
    "pfet_01v8_hvt": (PSDM, True, True),
}


def snap(v):
    """Round a coordinate to the kit's 5 nm grid."""
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on a (layer, datatype) pair; corners in any order."""
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer[0], datatype=layer[1]))


def box(cell, layer, xc, yc, w, h):
    """Draw a rectangle w x h centred on (xc, yc)."""
    rect(cell, layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def contacts_along(y0, y1, size=CT, space=CT_SP, inset=DIFF_ENC):
    """Centres of as many contacts as fit between y0 and y1 (inset at both ends), centred."""
    span = (y1 - y0) - 2 * inset
    n = max(1, int(math.floor((span - size) / (size + space) + 1e-9)) + 1)
    used = n * size + (n - 1) * space
    first = snap((y0 + y1) / 2 - used / 2 + size / 2)
    return [snap(first + i * (size + space)) for i in range(n)]


def mcon_stack(cell, x, y, m1_w=M1_W, m1_h=0.32):
    """mcon at (x, y) with an li1 pad (0.08 past it in y) and a met1 pad over it."""
    box(cell, LI1, x, y, CT, CT + 2 * PC_ENC)
    box(cell, MCON, x, y, CT, CT)
    box(cell, MET1, x, y, m1_w, m1_h)


def via1(cell, x, y):
    """via1 with met1 and met2 pads (0.055 on two sides, 0.085 on the other two)."""
    box(cell, VIA, x, y, VIA1_SZ, VIA1_SZ)
    box(cell, MET1, x, y, VIA1_SZ + 0.11, VIA1_SZ + 0.17)
    box(cell, MET2, x, y, VIA1_SZ + 0.17, VIA1_SZ + 0.11)


def via2(cell, x, y):
    """via2 with a met2 pad (0.04 / 0.085) and a met3 pad (0.065)."""
    box(cell, VIA2, x, y, VIA2_SZ, VIA2_SZ)
    box(cell, MET2, x, y, VIA2_SZ + 0.17, VIA2_SZ + 0.08)
    box(cell, MET3, x, y, M3_W, M3_W)


def via_stack(cell, x, y, bottom, top):
    """Contacts from layer `bottom` up to `top` ('li', 'm1', 'm2', 'm3') at one point."""
    order = ["li", "m1", "m2", "m3"]
    for lo in order[order.index(bottom):order.index(top)]:
        if lo == "li":
            mcon_stack(cell, x, y)
        elif lo == "m1":
            via1(cell, x, y)
        else:
            via2(cell, x, y)


def label(cell, net, layer, x, y, pin=True):
    """A net's name on metal ('li', 'm1', 'm2', 'm3') at (x, y), which must lie on that
    metal; with pin=True also a small pin shape under the text."""
    lab, pinl = {"li": (LI1_LABEL, LI1_PIN), "m1": (MET1_LABEL, MET1_PIN),
                 "m2": (MET2_LABEL, MET2_PIN), "m3": (MET3_LABEL, MET3_PIN)}[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=lab[0], texttype=lab[1]))
    if pin:
        box(cell, pinl, x, y, 0.14, 0.14)


def tap(cell, kind, x0, x1, yc):
    """A tap stripe from x0 to x1 centred on yc: 'ptap' (psdm, to VSS) or 'ntap' (nsdm; the
    caller draws the nwell around it, 0.18 past). Tap 0.41 high (licon 0.12 inside it
    [licon.7]), licons, li1 and mcons along it, and a met1 rail over it (0.48 high).
    Returns the rail's (y0, y1)."""
    h = CT + 2 * 0.12
    rect(cell, TAP, x0, yc - h / 2, x1, yc + h / 2)
    impl = PSDM if kind == "ptap" else NSDM
    rect(cell, impl, x0 - IMPL_ENC, yc - h / 2 - IMPL_ENC, x1 + IMPL_ENC, yc + h / 2 + IMPL_ENC)
    xs = contacts_along(x0, x1, inset=0.12)
    rect(cell, LI1, x0 + 0.04, yc - CT / 2, x1 - 0.04, yc + CT / 2)
    for x in xs:
        box(cell, LICON, x, yc, CT, CT)
    for x in contacts_along(x0, x1, space=MCON_SP, inset=0.12):
        box(cell, MCON, x, yc, CT, CT)
    rect(cell, MET1, x0, yc - 0.24, x1, yc + 0.24)
    return (snap(yc - 0.24), snap(yc + 0.24))


def mos_chain(cell, kind, x0, yedge, w, fingers, nets, gate_side="top"):
    """A row of MOS fingers on one diffusion, with source/drain contacts and poly contacts.

    kind: 'nfet_01v8', 'pfet_01v8' or 'pfet_01v8_hvt'. x0: left end of the diffusion.
    yedge: y of the diffusion edge on the gate-contact side; the diffusion (finger width w)
    lies below it for gate_side='top' and above it for gate_side='bottom'.
    fingers: one (gate net, L) a finger, left to right; gate net 'tie:' makes a dummy whose
    gate is joined in li1 to the outer source/drain beside it (shorted, dropped by LVS).
    nets: the len(fingers)+1 source/drain nets, left to right.
    Adjacent fingers of one gate net share a poly bar with one contact; each bar's contact is
    a licon, an li1 pad, an mcon and a met1 pad, PC_DIFF past the diffusion edge.
    Each source/drain gets a licon column, an li1 stripe and mcons with a met1 stub over the
    diffusion (M1_W wide); the caller extends the stub away from the gate side.
    The implant is drawn over the diffusion (0.125 past); the caller draws nwell (and hvtp)
    over a row, or calls well() for one chain.
    Returns {'sd': [(x, net)], 'gates': [(x, y, net)], 'x1': right end, 'ydiff': (y0, y1),
    'ygate': y of the gate contacts' centre}."""
    assert len(nets) == len(fingers) + 1
    sgn = 1 if gate_side == "top" else -1
    ya, yb = (yedge - w, yedge) if sgn > 0 else (yedge, yedge + w)
    # groups of adjacent fingers on one gate net (ties are their own group)
    groups = []
    for i, (g, l) in enumerate(fingers):
        if groups and groups[-1][0] == g and not g.startswith("tie"):
            groups[-1][1].append(i)
        else:
            groups.append([g, [i]])
    group_of = {}
    for gi, (_, idx) in enumerate(groups):
        for i in idx:
            group_of[i] = gi
    # x of each finger's left edge and each source/drain's centre
    sd_x, f_x = [], []
    x = x0
    for i, (g, l) in enumerate(fingers):
        if i == 0:
            width = END_SD
            sd_x.append(x + width - GATE_CT - CT / 2)
        else:
            width = SD_SAME if group_of[i] == group_of[i - 1] else SD_SPLIT
            sd_x.append(x + width / 2)
        x += width
        f_x.append((x, x + l))
        x += l
    sd_x.append(x + GATE_CT + CT / 2)
    x_end = x + END_SD
    sd_x = [snap(v) for v in sd_x]
    rect(cell, DIFF, x0, ya, x_end, yb)
    impl = KINDS[kind][0]
    rect(cell, impl, x0 - IMPL_ENC, ya - IMPL_ENC, x_end + IMPL_ENC, yb + IMPL_ENC)
    # gate contact row
    yc = yedge + sgn * (PC_DIFF + CT / 2)
    far = yc + sgn * (CT / 2 + PC_ENC)          # poly's far end past the contact
    # source/drain contacts
    lic = contacts_along(ya, yb)
    mco = contacts_along(ya, yb, space=MCON_SP)
    sd = []
    for xs, net in zip(sd_x, nets):
        for y in lic:
            box(cell, LICON, xs, y, CT, CT)
        ly0 = min(ya, lic[0] - CT / 2 - PC_ENC)
        ly1 = max(yb, lic[-1] + CT / 2 + PC_ENC)
        rect(cell, LI1, xs - CT / 2, ly0, xs + CT / 2, ly1)
        for y in mco:
            box(cell, MCON, xs, y, CT, CT)
        rect(cell, MET1, xs - M1_W / 2, min(ya, mco[0] - CT / 2 - 0.06),
             xs + M1_W / 2, max(yb, mco[-1] + CT / 2 + 0.06))
        sd.append((xs, net))
    # poly: fingers, bars, contacts
    near = yedge - sgn * (w + ENDCAP)            # endcap on the far side of the diffusion
    gates = []
    for gi, (g, idx) in enumerate(groups):
        for i in idx:
            rect(cell, POLY, f_x[i][0], near, f_x[i][1], far)
        gx0, gx1 = f_x[idx[0]][0], f_x[idx[-1]][1]
        if gx1 - gx0 < PC_HEAD:
            c = (gx0 + gx1) / 2
            gx0, gx1 = c - PC_HEAD / 2, c + PC_HEAD / 2
        rect(cell, POLY, gx0, yc - sgn * (CT / 2 + PC_ENC), gx1, far)
        cx = snap((f_x[idx[0]][0] + f_x[idx[-1]][1]) / 2)
        box(cell, LICON, cx, yc, CT, CT)
        if g.startswith("tie"):
            # dummy: gate li1 pad joined to the outer source/drain's li1 stripe
            i = idx[0]
            xs = sd_x[i] if i == 0 else sd_x[i + 1]
            rect(cell, LI1, min(xs, cx) - CT / 2, yc - CT / 2 - 0.09,
                 max(xs, cx) + CT / 2, yc + CT / 2 + 0.09)
            rect(cell, LI1, xs - CT / 2, yedge, xs + CT / 2, yc)
        else:
            box(cell, LI1, cx, yc, CT, CT + 2 * 0.09)
            box(cell, MCON, cx, yc, CT, CT)
            box(cell, MET1, cx, yc, M1_W, CT + 0.12)
            gates.append((cx, snap(yc), g))
    # npc over the contact row
    rect(cell, NPC, x0, yc - CT / 2 - NPC_ENC, x_end, yc + CT / 2 + NPC_ENC)
    return {"sd": sd, "gates": gates, "x1": snap(x_end), "ydiff": (snap(ya), snap(yb)),
            "ygate": snap(yc)}


def well(cell, kind, x0, y0, x1, y1):
    """nwell (and hvtp for pfet_01v8_hvt) over the diffusion box x0..x1, y0..y1 of p devices,
    NWELL_ENC past it; nothing for nfets."""
    impl, nw, hv = KINDS[kind]
    if nw:
        rect(cell, NWELL, x0 - NWELL_ENC, y0 - NWELL_ENC, x1 + NWELL_ENC, y1 + NWELL_ENC)
    if hv:
        rect(cell, HVTP, x0 - HVTP_ENC, y0 - HVTP_ENC, x1 + HVTP_ENC, y1 + HVTP_ENC)


def mos(cell, kind, x0, yedge, w, l, nf, d, g, s, gate_side="top"):
    """One transistor of total width w, length l, in nf fingers (w/nf each) with source and
    drain alternating from the left (s, d, s, ...). Returns mos_chain's dictionary."""
    nets = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return mos_chain(cell, kind, x0, yedge, snap(w / nf), [(g, l)] * nf, nets, gate_side)

"""rt_col: the drawn read column of cells/rt_col.spice (architecture, levels), in gdstk.

    python3 layout/rt_col.py        writes build/layout/rt_col.gds (rt_cell, rt_sa and the
                                    replica cell as subcells) and prints its size

Floor plan (x along the wordlines, y along the bitlines; um):

    column 15: sixteen rt_cell, rows 0..15 from y = 0 upward, mirrored in pairs (layout/rt_cell.py);
      WL0..WL15 on the cells' metal-2 rows, labelled at the left; BL15/BLB15 on metal 1.
    replica column: eight replica places (K = 16 access devices) at the cell pitch from y = 0,
      REP_GAP to the right of column 15 (its RWL poly contacts cannot share column 15's WL
      contacts on the common edge).
    below column 15, top to bottom: rt_pre, the mux slice rt_mux, the write driver rt_wdrv, and
      rt_sa (layout/rt_sa.py, drawn by its own script and placed here as a subcell), centred
      under the write driver's DL/DLB lines; it reaches to the left, where columns 12..14 sit
      in the macro.
    below the replica column: the replica's periphery (precharge, detector and trim-bit
      inverters, keepers; the PMOS trim switches), between the column and the SA's top; the
      MOS loads under it, right of the SA.
    supplies: three supply nets and one VSS (cells/rt_col.spice: the energy bench reads VDD,
      VDDS and VDDR through their own ammeters). Each block has metal-1 rails (VSS under its
      nfets, a supply over its pfets) extended to metal-3 spines: at the far left VSS, VDD
      (column 15's cells over a strap at the top, rt_pre, the mux's wells, the write driver)
      and VDDS (the SA alone); at the far right VSS and VDDR (the replica's blocks). The cells'
      VSS metal-2 rows at both ends of the columns and the SA's VSS rail join the VSS spines.
      The replica's n-wells (VDDR) keep 1.27 um [nwell.2a] from the VDD wells of rt_pre and the
      mux; the SA's well is its own (VDDS).

Routing is drawn by hand, block by block: every source/drain and gate contact ends in a metal-1
stub; metal-2 tracks run along a block; metal-3 lines join blocks. Each block's tracks are
listed where it is drawn.
"""

import os
import re
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import sky130 as k  # noqa: E402
import rt_cell  # noqa: E402

W, H = 4.04, 2.26                 # cell pitch (rt_cell.build() returns the same)
ROWS = 16
REP_GAP = 0.8                     # column 15 to replica column (poly, npc and met2 WL spacing)
XR = W + REP_GAP                  # x of the replica column

rect, box, snap = k.rect, k.box, k.snap

# metal 4 and via 3 (the kit's layer table; layout/sky130.py names layers up to metal 3):
# via3 0.2 square, met3 around it 0.06 [via3.4], met4 around it 0.065 [m4.3], met4 0.3 wide
VIA3 = (70, 44)
MET4 = (71, 20)
# low-Vt implant over the pfet_01v8_lvt devices (the detector's first PMOS, the trim switches):
# 0.18 round their gates [lvtn.4b], 0.235 from other pfets' diffusions [lvtn.3b]
LVTN = (125, 44)
LVTN_ENC = 0.18


# --------------------------------------------------------------------------------------------
# small drawing helpers (metal stubs, tracks and jumpers; positions are chosen by the caller)
# --------------------------------------------------------------------------------------------
def m1v(c, x, y0, y1, w=k.M1_W):
    """Vertical metal-1 stub of width w from y0 to y1."""
    rect(c, k.MET1, x - w / 2, y0, x + w / 2, y1)


def m2h(c, y, x0, x1, w=k.M2_W):
    """Horizontal metal-2 track from x0 to x1 (ends 0.16 past the given x, to cover vias)."""
    a, b = min(x0, x1), max(x0, x1)
    rect(c, k.MET2, a - 0.16, y - w / 2, b + 0.16, y + w / 2)


def m3v(c, x, y0, y1, w=k.M3_W):
    """Vertical metal-3 line from y0 to y1 (ends 0.165 past, to cover via2 pads)."""
    a, b = min(y0, y1), max(y0, y1)
    rect(c, k.MET3, x - w / 2, a - 0.165, x + w / 2, b + 0.165)


def v12(c, x, y):
    k.via1(c, x, y)


def v123(c, x, y):
    k.via1(c, x, y)
    k.via2(c, x, y)


def v23(c, x, y):
    k.via2(c, x, y)


def sd_x(ch, net, i=0):
    """x of the i-th source/drain of net in a mos_chain result."""
    return [x for x, n in ch["sd"] if n == net][i]


def gate_x(ch, net, i=0):
    return [x for x, y, n in ch["gates"] if n == net][i]


# --------------------------------------------------------------------------------------------
# column 15
# --------------------------------------------------------------------------------------------
def place_column(top, cell, x0, rows=ROWS):
    """`rows` copies of `cell` from y = 0 up at x0, row r mirrored when r is odd."""
    for r in range(rows):
        if r % 2 == 0:
            top.add(gdstk.Reference(cell, (x0, r * H)))
        else:
            top.add(gdstk.Reference(cell, (x0, (r + 1) * H), x_reflection=True))


# --------------------------------------------------------------------------------------------
# rt_pre under column 15: P1 (VDD|BL) and P2 (BLB|VDD) under their bitlines, the equalizer
# between them, all gates on one PREB track below.
#   y -0.75  VDD metal-2 track (P1, P2 sources; an n-tap under the column's VDD line)
#   y -1.30  T1: BL to the equalizer        y -1.72  T2: BLB to the equalizer
#   y -2.00  top of the diffusions (gate edge at -2.55), PREB track at the gate contacts
# --------------------------------------------------------------------------------------------
PRE = dict(vdd=-0.75, t1=-1.30, t2=-1.72, dtop=-2.00)


def draw_pre(c, sizes):
    w1, weq = sizes["XP1"][0], sizes["XEQ"][0]
    yedge = PRE["dtop"] - w1
    p1 = k.mos_chain(c, "pfet_01v8", 0.055, yedge, w1, [("PREB", 0.15)], ["VDD", "BL"], "bottom")
    p2 = k.mos_chain(c, "pfet_01v8", 3.255, yedge, w1, [("PREB", 0.15)], ["BLB", "VDD"], "bottom")
    eq = k.mos_chain(c, "pfet_01v8", 1.375, yedge, weq, [("PREB", 0.15)], ["BL", "BLB"],
                     "bottom")
    bl, blb = rt_cell.XN, W - rt_cell.XN
    if (sizes["XP2"][0] != w1 or abs(sd_x(p1, "BL") - bl) > 1e-6
            or abs(sd_x(p2, "BLB") - blb) > 1e-6):
        raise SystemExit("rt_col.py: rt_pre's devices are drawn under the bitlines as sized")
    # bitlines straight down onto P1's and P2's drains
    m1v(c, bl, PRE["dtop"] - 0.3, 0.0)
    m1v(c, blb, PRE["dtop"] - 0.3, 0.0)
    # VDD: sources up to the VDD track; n-tap under the column's VDD line
    for x in (sd_x(p1, "VDD"), sd_x(p2, "VDD")):
        m1v(c, x, PRE["dtop"] - 0.3, PRE["vdd"] + 0.16)
        v12(c, x, PRE["vdd"])
    k.tap(c, "ntap", 1.6, 2.44, PRE["vdd"])
    # n+ bridge to the n-tap implant on the cells' edge (the cell's right half, turned), as wide
    # as that implant (0.38 spacing [nsd.1])
    rect(c, k.NSDM, W - rt_cell.NTAP_NSDM[1], PRE["vdd"] + 0.3, W - rt_cell.NTAP_NSDM[0], -0.2)
    # one p+ implant over the three devices [psd.1]
    rect(c, k.PSDM, 0.055 - k.IMPL_ENC, yedge - k.IMPL_ENC, 3.985 + k.IMPL_ENC,
         PRE["dtop"] + k.IMPL_ENC)
    rect(c, k.MET1, rt_cell.XC - 0.215, PRE["vdd"], rt_cell.XC + 0.215, 0.0)
    v12(c, rt_cell.XC, PRE["vdd"])
    m2h(c, PRE["vdd"], sd_x(p1, "VDD"), sd_x(p2, "VDD"))
    # equalizer: BL on T1, BLB on T2
    xe_bl, xe_blb = sd_x(eq, "BL"), sd_x(eq, "BLB")
    m1v(c, xe_bl, yedge + weq - 0.1, PRE["t1"] + 0.16)
    m1v(c, xe_blb, yedge + weq - 0.1, PRE["t2"] + 0.16)
    v12(c, xe_bl, PRE["t1"])
    v12(c, bl, PRE["t1"])
    m2h(c, PRE["t1"], bl, xe_bl)
    v12(c, xe_blb, PRE["t2"])
    v12(c, blb, PRE["t2"])
    m2h(c, PRE["t2"], xe_blb, blb)
    # PREB: the three gate contacts on one track
    yg = p1["ygate"]
    gx = [gate_x(p1, "PREB"), gate_x(eq, "PREB"), gate_x(p2, "PREB")]
    for x in gx:
        v12(c, x, yg)
    m2h(c, yg, min(gx), max(gx))
    # n-well: the devices, the tap, and a strip up into the cells' well
    ybot = yedge - k.NWELL_ENC
    rect(c, k.NWELL, 0.055 - k.NWELL_ENC, ybot, 3.985 + k.NWELL_ENC, -0.485)
    rect(c, k.NWELL, 1.185, -0.5, 2.855, -0.3)
    return {"preb_y": yg, "preb_x": (min(gx), max(gx)), "bottom": yg - 0.4,
            "bl": (bl, PRE["t1"]), "blb": (blb, PRE["t2"])}


# --------------------------------------------------------------------------------------------
# rt_mux, bit 3's slice, under rt_pre. Four chains of two legs each, the pfets' row above the
# nfets' row with both rows' sources/drains facing a middle channel, so that each leg's nfet
# and pfet share a metal-1 strap (the pfet chain is the nfet chain's copy):
#     A: BL12 |SEL0| DL |SEL1| BL13      B: BL14 |SEL2| DL |SEL3| BL15
#     C: BLB12|SEL0| DLB|SEL1| BLB13     D: BLB14|SEL2| DLB|SEL3| BLB15
# Chain B's BL15 strap sits under the column's BL; BL15 and BLB15 come down from rt_pre on
# metal 3. Tracks (metal 2): SELB3..SELB0 over the pfets' gates, SEL0..SEL3 under the nfets'
# gates, DL and DLB (one y) in the middle channel; VSS rail (p-tap) at the bottom; the pfets
# share rt_pre's n-well and its tap.
# --------------------------------------------------------------------------------------------
MUX = dict(selb=[-3.40, -3.82, -4.24, -4.66], pg=-5.10, ptop=-5.465, mid=-6.75, stack=-7.20,
           ntop=-7.60, sel=[-9.25, -9.67, -10.09, -10.51], vss=-11.10)
MUX_X = {"A": -2.105, "B": -0.435, "C": 1.235, "D": 2.905}
MUX_CH = {"A": (["BL0", "DL", "BL1"], [0, 1]), "B": (["BL2", "DL", "BL3"], [2, 3]),
          "C": (["BLB0", "DLB", "BLB1"], [0, 1]), "D": (["BLB2", "DLB", "BLB3"], [2, 3])}
MUX_PORT = {"BL0": "BL12", "BL1": "BL13", "BL2": "BL14", "BL3": "BL15",
            "BLB0": "BLB12", "BLB1": "BLB13", "BLB2": "BLB14", "BLB3": "BLB15"}


def draw_mux(c, sizes, xdl, xdlb):
    wn, wp = sizes["XN0"][0], sizes["XP0"][0]
    ln, lp = sizes["XN0"][1], sizes["XP0"][1]
    ptop, ntop = MUX["ptop"], MUX["ntop"]
    straps, gates_n, gates_p = {}, {}, {}
    for name, x0 in MUX_X.items():
        nets, sel = MUX_CH[name]
        pch = k.mos_chain(c, "pfet_01v8", x0, ptop, wp,
                          [(f"SELB{i}", lp) for i in sel], nets, "top")
        nch = k.mos_chain(c, "nfet_01v8", x0, ntop - wn, wn,
                          [(f"SEL{i}", ln) for i in sel], nets, "bottom")
        # the nfet chain is drawn with its gates below: mos_chain's 'bottom' puts the diffusion
        # above yedge, so yedge = ntop - wn
        for (xs, net) in pch["sd"]:
            m1v(c, xs, ntop - 0.2, ptop - wp + 0.2)
            straps.setdefault(net, []).append(xs)
        for gx, gy, net in pch["gates"]:
            gates_p.setdefault(net, []).append((gx, gy))
        for gx, gy, net in nch["gates"]:
            gates_n.setdefault(net, []).append((gx, gy))
    for i in range(4):
        y = MUX["selb"][i]
        xs = [g[0] for g in gates_p[f"SELB{i}"]]
        for gx, gy in gates_p[f"SELB{i}"]:
            m1v(c, gx, gy, y + 0.16)
            v12(c, gx, y)
        m2h(c, y, min(xs), max(xs))
        k.label(c, f"SELB{i}", "m2", (min(xs) + max(xs)) / 2, y)
        y = MUX["sel"][i]
        xs = [g[0] for g in gates_n[f"SEL{i}"]]
        for gx, gy in gates_n[f"SEL{i}"]:
            m1v(c, gx, y - 0.16, gy)
            v12(c, gx, y)
        m2h(c, y, min(xs), max(xs))
        k.label(c, f"SEL{i}", "m2", (min(xs) + max(xs)) / 2, y)
    # DL and DLB on one track y; their metal-3 lines go down at xdl, xdlb
    for net, xm in (("DL", xdl), ("DLB", xdlb)):
        xs = straps[net]
        for x in xs:
            v12(c, x, MUX["mid"])
        m2h(c, MUX["mid"], min(xs + [xm]), max(xs + [xm]))
        v23(c, xm, MUX["mid"])
    # ports of the other three columns, labelled on their straps
    for net, port in MUX_PORT.items():
        if net not in ("BL3", "BLB3"):
            k.label(c, port, "m1", straps[net][0], MUX["stack"])
    # VSS rail (p-tap) under the SEL tracks; the pfets' n-well joins rt_pre's
    x0, x1 = min(MUX_X.values()) - 0.1, max(MUX_X.values()) + 1.32
    k.tap(c, "ptap", x0, x1, MUX["vss"])
    rect(c, k.NWELL, x0 - 0.1, ptop - wp - k.NWELL_ENC, x1 + 0.1, -2.6)
    # one implant over each row (the chains are 0.45 apart, under the 0.38 implant spacing)
    rect(c, k.PSDM, x0 - 0.1, ptop - wp - k.IMPL_ENC, x1 + 0.1, ptop + k.IMPL_ENC)
    rect(c, k.NSDM, x0 - 0.1, ntop - wn - k.IMPL_ENC, x1 + 0.1, ntop + k.IMPL_ENC)
    return {"bl15": straps["BL3"][0], "blb15": straps["BLB3"][0], "x": (x0, x1)}


# --------------------------------------------------------------------------------------------
# rt_wdrv under the mux: nfets (gates up) over the VSS rail, pfets (gates down) under the VDD
# rail, as two chains a row (the pfet chains copy the nfet chains' x):
#     n: DL |WE| N1 |DB| VSS |D| N3 |WE| DLB      DB |D| VSS |WE| WEB
#     p: DL |WEB| P1 |DB| VDD |D| P3 |WEB| DLB    DB |D| VDD |WE| WEB
# Gates of one net at one x in both rows are joined by a metal-1 strap (DB, D, D, WE); middle
# tracks, top to bottom: WEB, DB, D, WE. DL, DLB, DB and WEB drains reach a metal-3 line at
# their own x, with a via stack above the pfets and below the nfets.
# --------------------------------------------------------------------------------------------
WD = dict(vdd=-12.30, pt=-13.00, ptop=-13.40, pg=-14.605, web=-15.10, db=-15.52, d=-15.94,
          we=-16.36, ng=-16.85, nb=-18.60, vss=-19.30)
WD_X = -0.75          # main chain; the inverters' chain 2.65 to its right


def draw_wdrv(c, sizes):
    wn, wp = sizes["XN1"][0], sizes["XP1"][0]
    wni, wpi = sizes["XDBN"][0], sizes["XDBP"][0]
    L = sizes["XN1"][1]
    ypg_edge = WD["pg"] + 0.365            # pfets' gate edge (gate contacts below it)
    yng_edge = WD["ng"] - 0.365            # nfets' gate edge (gate contacts above it)
    main_sd = ["DL", "N1", "VSS", "N3", "DLB"]
    xi = WD_X + 2.65
    n1 = k.mos_chain(c, "nfet_01v8", WD_X, yng_edge, wn,
                     [("WE", L), ("DB", L), ("D", L), ("WE", L)], main_sd, "top")
    n2 = k.mos_chain(c, "nfet_01v8", xi, yng_edge, wni, [("D", L), ("WE", L)],
                     ["DB", "VSS", "WEB"], "top")
    p1 = k.mos_chain(c, "pfet_01v8", WD_X, ypg_edge, wp,
                     [("WEB", L), ("DB", L), ("D", L), ("WEB", L)],
                     ["DL", "P1", "VDD", "P3", "DLB"], "bottom")
    p2 = k.mos_chain(c, "pfet_01v8", xi, ypg_edge, wpi, [("D", L), ("WE", L)],
                     ["DB", "VDD", "WEB"], "bottom")
    yn_bot = yng_edge - wn
    yp_top = ypg_edge + wp
    jump = {}
    for ch in (n1, n2):
        for xs, net in ch["sd"]:
            if net == "VSS":
                m1v(c, xs, WD["vss"], yng_edge - 0.1)
            elif net in ("DL", "DLB", "DB", "WEB"):
                m1v(c, xs, WD["nb"] - 0.16, yng_edge - 0.1)
                v123(c, xs, WD["nb"])
                jump[net] = xs
    for ch in (p1, p2):
        for xs, net in ch["sd"]:
            if net == "VDD":
                m1v(c, xs, ypg_edge + 0.1, WD["vdd"])
            elif net in ("DL", "DLB", "DB", "WEB"):
                m1v(c, xs, ypg_edge + 0.1, WD["pt"] + 0.16)
                v123(c, xs, WD["pt"])
    for net in ("DB", "WEB"):
        m3v(c, jump[net], WD["nb"], WD["pt"])
    gn = {}
    for ch in (n1, n2):
        for gx, _, net in ch["gates"]:
            gn.setdefault(net, []).append(gx)
    gp = {}
    for ch in (p1, p2):
        for gx, _, net in ch["gates"]:
            gp.setdefault(net, []).append(gx)
    yng, ypg = n1["ygate"], p1["ygate"]
    # straps: a gate net at the same x in both rows
    straps = {}
    for net in gn:
        for x in gn[net]:
            if x in gp.get(net, []):
                m1v(c, x, yng, ypg)
                straps.setdefault(net, []).append(x)
    # WE: nfet gates (not strapped) up to the WE track, and the strap
    xs = list(straps.get("WE", []))
    for x in gn["WE"]:
        if x not in straps.get("WE", []):
            m1v(c, x, WD["we"] - 0.16, yng)
            xs.append(x)
    for x in xs:
        v12(c, x, WD["we"])
    m2h(c, WD["we"], min(xs), max(xs))
    k.label(c, "WE", "m2", (min(xs) + max(xs)) / 2, WD["we"])
    # WEB: pfet gates down to the WEB track, to the WEB jumper
    xs = [x for x in gp["WEB"]]
    for x in xs:
        m1v(c, x, ypg, WD["web"] + 0.16)
        v12(c, x, WD["web"])
    m2h(c, WD["web"], min(xs), jump["WEB"])
    v23(c, jump["WEB"], WD["web"])
    # DB: its strap to the DB jumper
    x = straps["DB"][0]
    v12(c, x, WD["db"])
    m2h(c, WD["db"], x, jump["DB"])
    v23(c, jump["DB"], WD["db"])
    # D: its two straps
    xs = straps["D"]
    for x in xs:
        v12(c, x, WD["d"])
    m2h(c, WD["d"], min(xs), max(xs))
    k.label(c, "D", "m2", (min(xs) + max(xs)) / 2, WD["d"])
    # rails, wells, implants
    x0, x1 = WD_X - 0.1, p2["x1"] + 0.1
    k.tap(c, "ntap", x0, x1, WD["vdd"])
    k.tap(c, "ptap", x0, x1, WD["vss"])
    rect(c, k.NWELL, x0 - 0.2, ypg_edge - k.NWELL_ENC, x1 + 0.2, WD["vdd"] + 0.205 + k.NWELL_ENC)
    rect(c, k.PSDM, WD_X - k.IMPL_ENC, ypg_edge - k.IMPL_ENC, p2["x1"] + k.IMPL_ENC,
         yp_top + k.IMPL_ENC)
    rect(c, k.NSDM, WD_X - k.IMPL_ENC, yn_bot - k.IMPL_ENC, n2["x1"] + k.IMPL_ENC,
         yng_edge + k.IMPL_ENC)
    return {"dl": jump["DL"], "dlb": jump["DLB"], "x": (x0, x1)}


# --------------------------------------------------------------------------------------------
# rt_sa (layout/rt_sa.py, the sense amplifier's own script) under the write driver, its DL and
# DLB jumpers centred under the write driver's DL and DLB lines. PREB, SAE and Q leave it on
# metal 3 at its top edge; DL and DLB are metal-3 jumpers inside it. A channel between it and
# the write driver's VSS rail joins them:
#   CON[0], CON[1]: DL and DLB on metal 4 (see place_sa)
#   CON[2]: PREB on metal 2 (rt_pre's PREB track, brought down on metal 3 at PREB_X)
# SAE and Q are labelled on the SA's own metal-3 ports.
# --------------------------------------------------------------------------------------------
CON = [-20.10, -20.80, -21.30]      # DL (met4), DLB (met4), PREB (met2)
SA_TOP = -22.3        # under the replica's R2 (VSS rail at -21.4)
PREB_X = -2.6         # left of the mux (its chain A ends at -2.2)


def place_sa(top, wd, pre):
    import rt_sa
    cell, (w, h) = rt_sa.build()
    # x: the SA's DL and DLB jumpers centred under the write driver's DL and DLB lines
    lab3 = {lab.text: lab.origin for lab in cell.labels
            if (lab.layer, lab.texttype) == k.MET3_LABEL}
    x0 = snap((wd["dl"] + wd["dlb"]) / 2 - (lab3["DL"][0] + lab3["DLB"][0]) / 2)
    y0 = SA_TOP - h
    ref = gdstk.Reference(cell, (x0, y0))
    top.add(ref)
    # the drawn extent, which may stick out of the (w, h) box (wells, edge shapes)
    (bx0, _), (bx1, _) = ref.bounding_box()
    ports, rails = {}, {}
    for lab in cell.labels:
        x, y = lab.origin
        if (lab.layer, lab.texttype) == k.MET3_LABEL:
            ports[lab.text] = (x0 + x, y0 + y)
        if (lab.layer, lab.texttype) == k.MET1_LABEL:
            rails[lab.text] = y0 + y
    for name in ("DL", "DLB", "PREB", "SAE", "Q"):
        if name not in ports:
            raise SystemExit(f"rt_col.py: rt_sa has no metal-3 port {name}")
    # DL, DLB: rt_sa brings them to metal-3 jumpers inside the cell (where its labels sit).
    # The write driver's metal-3 lines come down to CON[0] / CON[1], step up to metal 4, run
    # across above the SA and down over it (it has no metal 4) to a via3 near the top end of
    # each jumper, at one height for both, so that the two drops over the SA are alike.
    def jumper(net):
        """(x centre, top) of the SA's metal-3 jumper under the net's label."""
        xl, yl = ports[net][0] - x0, ports[net][1] - y0
        boxes = [p.bounding_box() for p in cell.polygons
                 if (p.layer, p.datatype) == k.MET3 and p.contain((xl, yl))]
        (a, _), (b, t) = max(boxes, key=lambda bb: bb[1][1])
        return x0 + (a + b) / 2, y0 + t
    jmp = {n: jumper(n) for n in ("DL", "DLB")}
    yland = min(t for _, t in jmp.values()) - 0.25
    for net, yc in (("DL", CON[0]), ("DLB", CON[1])):
        xa, (xb, ytop_j) = wd[net.lower()], jmp[net]
        m3v(top, xa, WD["nb"], yc)
        box(top, VIA3, xa, yc, 0.2, 0.2)
        box(top, k.MET3, xa, yc, 0.33, 0.38)
        # the landing: via3 on a 0.33 um pad that runs up to the jumper's top end, so that it
        # merges with whatever rt_sa draws there (its jumpers may be narrower than a via3 needs)
        box(top, VIA3, xb, yland, 0.2, 0.2)
        rect(top, k.MET3, xb - 0.165, yland - 0.19, xb + 0.165, ytop_j)
        rect(top, MET4, min(xa, xb) - 0.165, yc - 0.165, max(xa, xb) + 0.165, yc + 0.165)
        rect(top, MET4, xb - 0.165, yland - 0.165, xb + 0.165, yc + 0.165)
    # PREB: rt_pre's track runs left to PREB_X, left of the mux; down on metal 3 to CON[2],
    # across to the SA's port. It keeps 2 um from the DL line and 3.9 um from DLB's (a first
    # route 0.9 um beside DL coupled 1.39 fF into DL and 0.18 fF into DLB, so that PREB's rise
    # set DL some 90 mV above DLB before every read; one midway between them took 1.1-1.5 fF
    # from each, 0.36 fF apart).
    yp = pre["preb_y"]
    xb = ports["PREB"][0]
    m2h(top, yp, PREB_X, pre["preb_x"][0])
    v23(top, PREB_X, yp)
    m3v(top, PREB_X, yp, CON[2])
    v23(top, PREB_X, CON[2])
    m2h(top, CON[2], PREB_X, xb)
    v23(top, xb, CON[2])
    m3v(top, xb, CON[2], SA_TOP - 0.3)
    for net in ("SAE", "Q"):
        k.label(top, net, "m3", *ports[net])
    return {"cell": cell, "vss": rails["VSS"], "vdd": rails["VDD"], "w": w, "h": h, "x0": x0,
            "y0": y0, "bx0": min(bx0, x0), "bx1": max(bx1, x0 + w)}


# --------------------------------------------------------------------------------------------
# replica column (cells/rt_replica.spice): eight places at the cell pitch, each rt_cell's
# n-side (access devices and pull-downs, same shapes) without the pull-ups: both storage nodes
# RQ/RQB are held low by pull-downs whose gates (the cell's cross-coupled poly, kept) go to a
# metal-1 line where the cell has VDD, tied to VDDR at the foot (the pull-downs' gate line,
# called RDONEB in the shapes below after the version that fed it from the detector). Both
# bitlines are RBL (joined above the column
# and run down on metal 1); the wordline rows are RWL, joined by a metal-1 line on the right
# edge. rt_cell.half_shapes() indices that are left out: the pull-up diffusion, its implants,
# n-tap, n-well and hvtp (5-11), the pull-up gate (22), the p-side contacts and li (31-33,
# 35-36, 38, 41) and the VDD metal-1 line (48).
# --------------------------------------------------------------------------------------------
REP_DROP = {5, 6, 7, 8, 9, 10, 11, 22, 31, 32, 33, 35, 36, 38, 41, 48}


def rep_cell():
    shapes = rt_cell.half_shapes()
    # the indices above are checked against the shapes they name
    assert shapes[22][0] == k.POLY and abs(shapes[22][2] - rt_cell.PU_Y0) < 1e-6
    assert shapes[48][0] == k.MET1 and abs(shapes[48][1] - (rt_cell.XC - 0.215)) < 1e-6
    assert shapes[10][0] == k.NWELL and shapes[35][0] == k.LI1
    keep = [sh for i, sh in enumerate(shapes) if i not in REP_DROP]
    xn, xc, hc = rt_cell.XN, rt_cell.XC, rt_cell.HC
    keep += [
        (k.LI1, xn - 0.17, rt_cell.QN_Y - hc, xn + 0.17, rt_cell.QN_Y + hc),    # RQ pad
        (k.LI1, xc - hc, rt_cell.QBPC_Y - hc, W - rt_cell.XP + hc + 0.08,      # RDONEB li
         rt_cell.QBPC_Y + hc),
        (k.MCON, xc - hc, rt_cell.QBPC_Y - hc, xc + hc, rt_cell.QBPC_Y + hc),
        (k.MET1, xc - 0.115, -0.16, xc + 0.115, H + 0.16),                      # RDONEB
    ]
    c = gdstk.Cell("rt_repcell")
    for layer, x0, y0, x1, y1 in keep:
        rect(c, layer, x0, y0, x1, y1)
        rect(c, layer, W - x0, H - y0, W - x1, H - y1)
    return c


# Replica periphery under the replica column, x from XR; three strips, top to bottom:
#  R1 (rail style): VDDR rail; pfets (gates down): XPRE, the three detector inverters, the three
#     trim-bit inverters, the three keepers; middle tracks PREB, then y_a/y_b links (the
#     keepers' TRIM gates use PREB's track right of XPRE, y_b and y_a); nfets (gates up); VSS
#     rail. Each inverter is a pfet and an nfet chain at one x: the gates share a metal-1
#     strap, the drains a metal-3 jumper (via stacks above and below the rows).
#  R2: the PMOS trim switches (pfet_01v8_lvt under one LVTN), one chain a bit
#     (CLb |TBb| RBL |TBb| CLb ...), gates up; each source/drain's metal-1 strap runs down
#     across the middle tracks RBL, CL0..CL2; TB tracks above (to the inverters' jumpers); VDDR
#     rail on top (n-well tap), a VSS rail (p-tap) at the bottom.
#  R3: the MOS loads, one nfet chain (gates CLb up, sources/drains VSS down to a VSS rail)
#     under R2's VSS rail and right of the SA, in the corner that the SA leaves free; CL
#     tracks R3_TRK above its gate contacts, fed by metal-3 drops from R2's CL mid tracks.
R1 = dict(vdd=-1.2, pt=-1.75, pe=-3.8, preb=-4.615, ya=-5.035, yb=-5.455, ng=-5.905,
          nb=-8.7, vss=-9.3)
R2 = dict(vdd=-10.3, tb=[-11.0, -11.42, -11.84], pg=-12.3, mid=[-15.2, -15.62, -16.04, -16.46],
          ntop=-16.9, vss=-21.4)
FOOT = -0.5           # via stack under the replica column (RBL)


NW_SP = 1.27          # n-well to n-well of another net [nwell.2a]


def draw_replica(top, sz, sa_x1, xw_vdd):
    """Draw the replica column and its periphery; returns rails and right extent. xw_vdd: the
    right edge of the VDD n-wells (rt_pre, mux) that R1's VDDR well keeps NW_SP from."""
    rc = rep_cell()
    nrows = len([d for d in sz if re.fullmatch(r"XRA\d+", d)])     # K = 2 nrows
    place_column(top, rc, XR, nrows)
    ytop = nrows * H
    xbl, xblb, xrd = XR + rt_cell.XN, XR + W - rt_cell.XN, XR + rt_cell.XC
    # RBL: the two bitlines joined above the column; RBL runs down on the left one
    yj = ytop + 1.1
    for x in (xbl, xblb):
        rect(top, k.MET1, x - 0.115, ytop, x + 0.115, yj + 0.16)
        v12(top, x, yj)
    m2h(top, yj, xbl, xblb)
    m1v(top, xbl, FOOT - 0.16, 0.0, 0.23)
    v123(top, xbl, FOOT)
    # the pull-downs' gate line (the cells' VDD line) down onto R1's VDDR rail
    m1v(top, xrd, R1["vdd"], 0.0, 0.23)
    # RWL: the rows' poly contacts on the right edge, joined in metal 1
    rect(top, k.MET1, XR + W - 0.15, H / 2 - 0.16, XR + W + 0.15, ytop - H / 2 + 0.16)
    k.label(top, "RWL", "m1", XR + W, ytop / 2)
    k.label(top, "RBL", "m1", xbl, H / 2)
    # VSS rows of the two columns joined across the gap, and a VSS metal-1 shield in the gap
    # between column 15's BLB and the replica's RBL (RBL swings 0.7-1 V during every read;
    # without it BLB15 took 0.89 fF from RBL)
    xsh = (W + XR) / 2
    rect(top, k.MET1, xsh - 0.07, -0.16, xsh + 0.07, ROWS * H + 0.16)
    for r in range(ROWS + 1):
        rect(top, k.MET2, W + 0.1, r * H - 0.16, XR - 0.1, r * H + 0.16)
        v12(top, xsh, r * H)

    # ---------------- R1
    def inv_pair(x0, wp, wn, gin, out, ln=0.15, lp=0.15):
        pch = k.mos_chain(top, "pfet_01v8", x0, R1["pe"], wp, [(gin, lp)], [out, "VDD"],
                          "bottom")
        nch = k.mos_chain(top, "nfet_01v8", x0, R1["ng"] - 0.365, wn, [(gin, ln)],
                          [out, "VSS"], "top")
        return pch, nch

    for dev in ("XD2P", "XD2N", "XD3P", "XD3N"):
        if sz[dev][1] != 0.15 or sz[dev][2] != 1:
            raise SystemExit(f"rt_col.py: {dev} is drawn as one 0.15 um finger")
    if (sz["XD1N"][2] != 1 or sz["XD1P"][2] != 1 or sz["XPRE"][1] != 0.15
            or sz["XPRE"][2] % 2):
        raise SystemExit("rt_col.py: XD1P, XD1N are one finger, XPRE an even number of 0.15 um "
                         "fingers")
    pchains, nchains = [], []
    # XPRE first, its n-tap (0.1 left of it) in R1's well (0.18 around the tap), NW_SP from the
    # VDD wells; its RBL drain joins the RBL line (xbl) on metal 2 at R1.pt
    xpre = snap(xw_vdd + NW_SP + 0.1 + k.NWELL_ENC + 0.07)
    # XPRE: fingers with RBL on the inner diffusions (VDD|RBL|VDD..)
    nfp = sz["XPRE"][2]
    pre_seq = ["VDD"] + ["RBL" if i % 2 == 0 else "VDD" for i in range(nfp)]
    pre_ch = k.mos_chain(top, "pfet_01v8", xpre, R1["pe"], sz["XPRE"][0] / nfp,
                         [("PREB", 0.15)] * nfp, pre_seq, "bottom")
    pchains.append(pre_ch)
    # the detector, three inverters: RBL -> RD1 -> RDONEB -> RDONE
    invs = [("XD1P", "XD1N", "RBL", "RD1"), ("XD2P", "XD2N", "RD1", "RDONEB"),
            ("XD3P", "XD3N", "RDONEB", "RDONE")]
    nbits = len([d for d in sz if re.fullmatch(r"XS\d+", d)])
    invs += [(f"XIP{b}", f"XIN{b}", f"TRIM{b}", f"TB{b}") for b in range(nbits)]
    x = pre_ch["x1"] + 0.45
    inv = {}
    for pd, nd, gin, out in invs:
        pch, nch = inv_pair(x, sz[pd][0], sz[nd][0], gin, out, sz[nd][1], sz[pd][1])
        if LVT.get(pd):
            (a, b) = pch["ydiff"]
            rect(top, LVTN, x - LVTN_ENC, a - LVTN_ENC, pch["x1"] + LVTN_ENC, b + LVTN_ENC)
        pchains.append(pch)
        nchains.append(nch)
        inv[out] = (x, gin)
        # a longer NMOS gate (XD1N) shifts the chain's drain; the strap and jumper x below
        # assume the 0.15 um layout, so the NMOS is drawn with its drain on the same x
        if abs(nch["sd"][0][0] - pch["sd"][0][0]) > 1e-6:
            raise SystemExit(f"rt_col.py: {nd}'s drain is not under {pd}'s")
        x = max(pch["x1"], nch["x1"]) + (0.6 if out.startswith("TB") else 0.45)
    # keepers of the loads, one finger each (VDD | TRIMb | CLb), bits 0, 1, 2 from the left
    x += 0.15                                 # room for the last TRIM line (see below)
    kp_chains = []
    for b in range(nbits):
        if sz[f"XK{b}"][2] != 1 or sz[f"XK{b}"][1] != 0.15:
            raise SystemExit(f"rt_col.py: XK{b} is drawn as one 0.15 um finger")
        ch = k.mos_chain(top, "pfet_01v8", x, R1["pe"], sz[f"XK{b}"][0],
                         [(f"TRIM{b}", 0.15)], ["VDD", f"CL{b}"], "bottom")
        kp_chains.append(ch)
        pchains.append(ch)
        x = ch["x1"] + 0.45
    x_r1 = x - 0.45
    # p-side sources and drains: VDD up to the rail, the others to via stacks at R1.pt
    cl_x = {}
    for ch in pchains:
        for xs, net in ch["sd"]:
            if net == "VDD":
                m1v(top, xs, R1["pe"] + 0.1, R1["vdd"])
            else:
                m1v(top, xs, R1["pe"] + 0.1, R1["pt"] + 0.16)
                # a via stack up to metal 3 where a line comes down onto it (the first CL
                # drain; RBL only where its drain sits under the RBL line)
                first = net not in cl_x and net != "RBL"
                (v123 if first else v12)(top, xs, R1["pt"])
                if net.startswith("CL"):
                    cl_x.setdefault(net, []).append(xs)
    for net, xs in cl_x.items():
        if len(xs) > 1:
            m2h(top, R1["pt"], min(xs), max(xs))
    for ch in nchains:
        for xs, net in ch["sd"]:
            if net == "VSS":
                m1v(top, xs, R1["vss"], R1["ng"] - 0.365 - 0.1)
            else:
                m1v(top, xs, R1["nb"] - 0.16, R1["ng"] - 0.365 - 0.1)
                v123(top, xs, R1["nb"])
    # inverter drains: metal-3 jumpers; gates: straps
    jx = {}
    for out, (x0, gin) in inv.items():
        xo, xg = snap(x0 + 0.15), snap(x0 + 0.365)
        jx[out] = xo
        m3v(top, xo, R1["nb"], R1["pt"])
        m1v(top, xg, R1["ng"], R1["pe"] - 0.365)
    # PREB gates to the PREB track
    gx = [g[0] for g in pre_ch["gates"]]
    for xg in gx:
        m1v(top, xg, R1["preb"] - 0.16, R1["pe"] - 0.365)
        v12(top, xg, R1["preb"])
    # links: RBL to the first inverter's strap (y_b), RDn to the next strap
    links = [("RBL", xbl, "yb"), ("RD1", jx["RD1"], "ya"), ("RDONEB", jx["RDONEB"], "yb")]
    for net, xa, yk in links:
        xg = snap(inv[{"RBL": "RD1", "RD1": "RDONEB", "RDONEB": "RDONE"}[net]][0] + 0.365)
        y = R1[yk]
        v23(top, xa, y)
        v12(top, xg, y)
        m2h(top, y, xa, xg)
    k.label(top, "RDONE", "m3", jx["RDONE"], (R1["pt"] + R1["nb"]) / 2)
    # TRIMb: from the input strap (y_a) across to a metal-3 line 0.45 right of the strap, which
    # carries the port's label; the keepers' gates reach the lines on metal 2: bit 0 on the
    # PREB track (XPRE's part of it ends left of the trim inverters), bit 1 on y_b, bit 2 on
    # y_a (its own jog continued)
    tx = {}
    ykp = {0: R1["preb"], 1: R1["yb"], 2: R1["ya"]}
    for b in range(nbits):
        x0 = inv[f"TB{b}"][0]
        xg, xt = snap(x0 + 0.365), snap(x0 + 0.815)
        v12(top, xg, R1["ya"])
        v23(top, xt, R1["ya"])
        m2h(top, R1["ya"], xg, xt)
        tx[b] = xt
        (xk, yk_g, _), = kp_chains[b]["gates"]
        yk = ykp[b]
        m1v(top, xk, yk - 0.16, yk_g)
        v12(top, xk, yk)
        if yk != R1["ya"]:
            v23(top, xt, yk)
        m2h(top, yk, xt, xk)
        ylab = (R1["vss"] + R2["vdd"]) / 2
        m3v(top, xt, max(yk, R1["ya"]), ylab - 0.2)
        k.label(top, f"TRIM{b}", "m3", xt, ylab)
    # rails and wells of R1
    xl = xpre - 0.1
    k.tap(top, "ntap", xl, x_r1 + 0.1, R1["vdd"])
    k.tap(top, "ptap", jx["RD1"] - 0.25, x_r1 + 0.1, R1["vss"])
    ptop = max(ch["ydiff"][1] for ch in pchains)
    nbot = min(ch["ydiff"][0] for ch in nchains)
    rect(top, k.NWELL, xl - k.NWELL_ENC - 0.02, R1["pe"] - k.NWELL_ENC, x_r1 + 0.3,
         R1["vdd"] + 0.205 + 0.18)
    # XPRE's RBL drains to the RBL line
    xd_rbl = [x_ for x_, n_ in pre_ch["sd"] if n_ == "RBL"]
    v23(top, xbl, R1["pt"])
    m2h(top, R1["pt"], xbl, max(xd_rbl))
    rect(top, k.PSDM, xpre - k.IMPL_ENC, R1["pe"] - k.IMPL_ENC, x_r1 + k.IMPL_ENC,
         ptop + k.IMPL_ENC)
    n_x0 = min(ch["sd"][0][0] for ch in nchains) - 0.15
    rect(top, k.NSDM, n_x0 - k.IMPL_ENC, nbot - k.IMPL_ENC,
         max(ch["x1"] for ch in nchains) + k.IMPL_ENC, R1["ng"] - 0.365 + k.IMPL_ENC)
    # PREB: rt_pre's track continues right, down on metal 3 at PREB_R to R1's PREB track
    m2h(top, R1["preb"], PREB_R, max(gx))

    # ---------------- R2: the trim switches
    tg_chains = []
    x = R2X
    for b in range(nbits):
        wn_, ln_, nf = sz[f"XS{b}"]
        if nf % 2:
            raise SystemExit(f"rt_col.py: XS{b} has an even number of fingers (CL at both ends)")
        # CL at the chain's ends, RBL on inner diffusions only: fewer RBL junctions (C_RBL0)
        seq = [f"CL{b}"]
        for _ in range(nf):
            seq.append(f"CL{b}" if seq[-1] == "RBL" else "RBL")
        pch = k.mos_chain(top, "pfet_01v8", x, R2["pg"] - 0.365, wn_ / nf,
                          [(f"TB{b}", ln_)] * nf, seq, "top")
        tg_chains.append((b, pch, None))
        x = pch["x1"] + 0.45
    x_r2 = x - 0.45
    if any(LVT.get(f"XS{b}") for b in range(nbits)):
        pb = min(p["ydiff"][0] for _, p, _ in tg_chains)
        pt_ = max(p["ydiff"][1] for _, p, _ in tg_chains)
        rect(top, LVTN, R2X - LVTN_ENC, pb - LVTN_ENC, x_r2 + LVTN_ENC, pt_ + LVTN_ENC)
    straps = {}
    for b, pch, nch in tg_chains:
        for xs, net in pch["sd"]:
            m1v(top, xs, R2["ntop"] - 0.2, pch["ydiff"][0] + 0.2)
            straps.setdefault(net, []).append(xs)
    # middle tracks: RBL, CL0, CL1, CL2 (CL lines come down at cl_x[...][0])
    ymid = dict(zip(["RBL"] + [f"CL{b}" for b in range(nbits)], R2["mid"]))
    for net, y in ymid.items():
        xs = straps[net]
        for xs_ in xs:
            v12(top, xs_, y)
        xm = xbl if net == "RBL" else cl_x[net][0]
        v23(top, xm, y)
        m2h(top, y, min(xs + [xm]), max(xs + [xm]))
    m3v(top, xbl, FOOT, ymid["RBL"])
    # TBb: jumper down to its TB track, across to the pfet gate bar's contact
    for b, pch, nch in tg_chains:
        y = R2["tb"][b]
        xj = jx[f"TB{b}"]
        m3v(top, xj, R1["nb"], y)
        v23(top, xj, y)
        (xg, yg, _), = pch["gates"]
        m1v(top, xg, yg, y + 0.16)
        v12(top, xg, y)
        m2h(top, y, xg, xj)
    # R2 rails, wells, implants
    pbot = min(p["ydiff"][0] for _, p, _ in tg_chains)
    k.tap(top, "ntap", R2X, x_r2, R2["vdd"])
    k.tap(top, "ptap", R2X, x_r2, R2["vss"])
    rect(top, k.NWELL, R2X - 0.3, pbot - k.NWELL_ENC, x_r2 + 0.3, R2["vdd"] + 0.205 + 0.18)
    rect(top, k.PSDM, R2X - k.IMPL_ENC, pbot - k.IMPL_ENC, x_r2 + k.IMPL_ENC,
         R2["pg"] - 0.365 + k.IMPL_ENC)

    # ---------------- R3: MOS loads (nfet, gate CLb, source, drain, body VSS), in the free
    # corner under R2's VSS rail and right of the SA (sa_x1: its right edge), gates up. Each
    # bit's CL mid track runs right to a metal-3 drop of its own, right of every CL line that
    # comes down from R1 (x_d, 0.8 apart), down to an R3 track under R2's VSS rail, and on to
    # its gate contact.
    caps = sorted(d for d in sz if re.fullmatch(r"XC\d+_\d+", d))
    ws = {sz[d][0] for d in caps}
    if len(ws) != 1 or any(sz[d][2] != 1 for d in caps):
        raise SystemExit("rt_col.py: the MOS loads are drawn as one finger each, of one width")
    wc, = ws
    fingers = [(f"CL{d[2:].split('_')[0]}", sz[d][1]) for d in caps]
    r3x = snap(sa_x1 + 0.6)
    ge = R3_TOP
    cch = k.mos_chain(top, "nfet_01v8", r3x, ge, wc, fingers, ["VSS"] * (len(fingers) + 1),
                      "top")
    ybot3 = cch["ydiff"][0]
    yvss3 = ybot3 - 0.7
    for xs, net in cch["sd"]:
        m1v(top, xs, yvss3, ge - 0.1)
    for net in cl_x:
        m3v(top, cl_x[net][0], R1["pt"], ymid[net])
    xd0 = snap(max(v[0] for v in cl_x.values()) + 0.8)
    x_d = 0.0
    for xg, yg, net in cch["gates"]:
        b = int(net[2:])
        x_d = xd0 + 0.8 * b
        y = R3_TRK[b]
        m2h(top, ymid[net], cl_x[net][0], x_d)
        v23(top, x_d, ymid[net])
        m3v(top, x_d, y, ymid[net])
        v23(top, x_d, y)
        m2h(top, y, min(x_d, xg), max(x_d, xg))
        v12(top, xg, y)
        m1v(top, xg, yg, y + 0.16)
    k.tap(top, "ptap", r3x, cch["x1"], yvss3)
    x_right = max(x_r1, x_r2, cch["x1"], x_d + 0.3) + 0.3
    rails = [("VDDR", R1["vdd"], xl), ("VSS", R1["vss"], jx["RD1"] - 0.25),
             ("VDDR", R2["vdd"], R2X), ("VSS", R2["vss"], R2X), ("VSS", yvss3, r3x)]
    return {"rails": rails, "x_right": x_right, "ybot": yvss3 - 0.5, "cell": rc}


PREB_R = 4.65         # rt_pre's PREB down to R1's PREB track (0.63 right of BLB15's line)
R2X = 5.9             # R2's first trim switch
R3_TRK = [-22.0, -22.42, -22.84]   # R3's CL tracks (metal 2), under R2's VSS rail at -21.4
R3_TOP = -23.6        # R3's diffusion top (gate contacts above it, under the CL tracks)


# --------------------------------------------------------------------------------------------
# schematic sizes
# --------------------------------------------------------------------------------------------
LVT = {}            # devices drawn as pfet_01v8_lvt (read_sizes fills it)


def read_sizes(name):
    """{device: (w, l, nf)} of .subckt name in cells/name.spice."""
    out, inside = {}, False
    for line in open(os.path.join(ROOT, "cells", name + ".spice")):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == name
            continue
        if t[0].lower() == ".ends":
            inside = False
        if inside and t[0][0] in "Xx" and "=" in line:
            p = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            out[t[0]] = (float(p["w"]), float(p["l"]), int(float(p.get("nf", 1))))
            if name == "rt_replica":
                LVT[t[0]] = "pfet_01v8_lvt" in line
    return out


# --------------------------------------------------------------------------------------------
def build():
    """Return (top cell 'rt_col', [its subcells])."""
    cellc, (pw, ph) = rt_cell.build(labels=False)
    assert abs(pw - W) < 1e-6 and abs(ph - H) < 1e-6
    top = gdstk.Cell("rt_col")
    place_column(top, cellc, 0.0)
    pre = draw_pre(top, read_sizes("rt_pre"))
    wd = draw_wdrv(top, read_sizes("rt_wdrv"))
    mux = draw_mux(top, read_sizes("rt_mux"), wd["dl"], wd["dlb"])
    # BL15 and BLB15 from rt_pre's T1/T2 tracks down to the mux straps, on metal 3
    (xb, yb), (xbb, ybb) = pre["bl"], pre["blb"]
    if abs(xb - mux["bl15"]) > 1e-6:
        raise SystemExit("rt_col.py: the mux's BL15 strap is not under the column's BL")
    v23(top, xb, yb)
    v123(top, mux["bl15"], MUX["stack"])
    m3v(top, xb, yb, MUX["stack"])
    m2h(top, ybb, xbb, mux["blb15"])
    v23(top, mux["blb15"], ybb)
    v123(top, mux["blb15"], MUX["stack"])
    m3v(top, mux["blb15"], ybb, MUX["stack"])
    # DL and DLB on metal 3 from the mux down through the write driver
    for x in (wd["dl"], wd["dlb"]):
        m3v(top, x, MUX["mid"], WD["nb"])
    k.label(top, "DL", "m3", wd["dl"], (WD["pt"] + MUX["mid"]) / 2)
    k.label(top, "DLB", "m3", wd["dlb"], (WD["pt"] + MUX["mid"]) / 2)
    sa = place_sa(top, wd, pre)
    xw_vdd = max(mux["x"][1] + 0.1, 3.985 + k.NWELL_ENC)    # the mux's and rt_pre's wells
    rep = draw_replica(top, read_sizes("rt_replica"), sa["bx1"], xw_vdd)
    # rt_pre's PREB track on to the replica's precharge devices
    yp = pre["preb_y"]
    m2h(top, yp, pre["preb_x"][1], PREB_R)
    v23(top, PREB_R, yp)
    m3v(top, PREB_R, yp, R1["preb"])
    v23(top, PREB_R, R1["preb"])

    # ---- supplies. Left spines: VSS (the mux's, the write driver's and the SA's VSS rails, the
    # cells' VSS rows at both ends of the column), VDD (rt_pre's VDD track, the write driver's
    # rail, the VDD strap over the column) and VDDS (the SA's VDD rail alone). Right spines:
    # VSS (the replica's VSS rails, the same VSS rows, the SA's VSS rail) and VDDR (the
    # replica's VDD rails alone).
    ytop = ROWS * H
    ystrap = ytop + 0.6
    xl = min(sa["bx0"], MUX_X["A"] - 0.2)
    ls, lv, lsd = snap(xl - 0.6), snap(xl - 1.4), snap(xl - 2.2)
    rs, rv = snap(rep["x_right"] + 0.6), snap(rep["x_right"] + 1.4)
    m2h(top, PRE["vdd"], lv, 0.2)
    v23(top, lv, PRE["vdd"])
    left = [("VSS", MUX["vss"], mux["x"][0]), ("VDD", WD["vdd"], wd["x"][0]),
            ("VSS", WD["vss"], wd["x"][0]), ("VSS", sa["vss"], sa["x0"]),
            ("VDDS", sa["vdd"], sa["x0"])]
    for net, y, xend in left:
        xsp = {"VDD": lv, "VDDS": lsd, "VSS": ls}[net]
        rect(top, k.MET1, xsp - 0.2, y - 0.24, xend + 0.1, y + 0.24)
        v123(top, xsp, y)
    right = rep["rails"] + [("VSS", sa["vss"], sa["x0"] + sa["w"] - 0.1)]
    for net, y, x0 in right:
        xsp = rv if net == "VDDR" else rs
        rect(top, k.MET1, x0, y - 0.24, xsp + 0.2, y + 0.24)
        v123(top, xsp, y)
    for y in (0.0, ytop):
        m2h(top, y, ls, rs, 0.32)
        v23(top, ls, y)
        v23(top, rs, y)
    rect(top, k.MET1, rt_cell.XC - 0.215, ytop, rt_cell.XC + 0.215, ystrap + 0.16)
    v12(top, rt_cell.XC, ystrap)
    m2h(top, ystrap, lv, rt_cell.XC)
    v23(top, lv, ystrap)
    ybot = min(y for _, y, _ in left + right) - 1.0
    for x in (ls, lv, lsd, rs, rv):
        rect(top, k.MET3, x - 0.25, ybot, x + 0.25, ystrap + 0.4)

    # ---- labels: ports and the inner nets that benches probe (BL15 BLB15 DL DLB RBL)
    for r in range(ROWS):
        k.label(top, f"WL{r}", "m2", 1.0, r * H + H / 2)
    k.label(top, "BL15", "m1", rt_cell.XN, H / 2)
    k.label(top, "BLB15", "m1", W - rt_cell.XN, H / 2)
    k.label(top, "VDD", "m3", lv, ytop)
    k.label(top, "VSS", "m3", ls, ytop)
    k.label(top, "VDDS", "m3", lsd, ytop)
    k.label(top, "VDDR", "m3", rv, ytop)
    k.label(top, "PREB", "m2", (pre["preb_x"][0] + pre["preb_x"][1]) / 2, pre["preb_y"])
    return top, [cellc, sa["cell"], rep["cell"]]


def main():
    top, subs = build()
    lib = gdstk.Library("rt_col", unit=1e-6, precision=1e-9)
    lib.add(top, *subs)
    out = os.path.join(ROOT, "build", "layout", "rt_col.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"rt_col: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 "
          f"-> {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    main()

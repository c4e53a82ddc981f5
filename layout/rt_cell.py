"""rt_cell: the 6T bit cell of cells/rt_cell.spice, drawn with gdstk.

    python3 layout/rt_cell.py        writes build/layout/rt_cell.gds

A column script imports it: `cell, (pitch_x, pitch_y) = rt_cell.build()`. The cell is placed
on a pitch_x by pitch_y grid; rows alternate with a mirror about the horizontal cell edge (the
bitline and VSS contacts on the edges are shared), columns repeat by plain translation (the
wordline poly contact on the vertical edges is shared). Shapes that are shared stick out of
the pitch box, centred on its edge, so a lone cell is complete and copies coincide.

Floor plan (x along the wordline, y along the bitline; the right half is the left half turned
by 180 degrees about the cell centre):

    left n-diff (x = XN): BL contact on the bottom edge, access gate (poly 1.5 um long, WL),
      Q contact, pull-down gate (0.15 um, QB), VSS contact on the top edge; a p-tap (substrate
      tie, VSS) on the top edge beside it, toward the left neighbour.
    left p-diff (x = XP): Q contact, pull-up gate (1.0 um, QB), VDD contact on the top edge; an
      n-tap (well tie, VDD) on the top edge beside it, toward the cell centre.
    Each cell carries its own ties, so a lone cell passes Magic's tap rules; the taps are not
      butted to the diffusion (Magic's butted-junction rules want a tap across the whole
      diffusion end, which costs more height than a tap beside it costs width).
    The QB gate poly runs from the pull-down across the pull-up to a poly contact on the right
      half's QB li; the Q gate poly (turned copy) reaches the left half's Q li the same way.
    Metal 1 runs vertically: BL over the left n-diff, VSS beside it, VDD in the middle, VSS and
      BLB on the right. Metal 2 runs horizontally: WL in the middle (to the poly contacts on the
      vertical edges) and VSS on both horizontal edges (shared with the next row). VDD has no
      horizontal metal: an array ties its columns' VDD lines together at its ends.

The widths of the rules that set the pitch are named where they are used (sky130 periphery
rules, Magic's sky130A.tech names in brackets).
"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130 import (DIFF, HVTP, IMPL_ENC, LI1, LI1_LABEL, LICON, MCON, MET1, MET1_LABEL,  # noqa: E402
                    MET1_PIN, MET2, MET2_LABEL, MET2_PIN, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA)

# --- device sizes (cells/rt_cell.spice) ---
W_PG, L_PG = 0.42, 1.5   # access
W_PD, L_PD = 0.55, 0.15  # pull-down
W_PU, L_PU = 0.42, 1.0   # pull-up (hvt)

# --- pitch ---
# Along the bitline: half a contact and 0.055 to the access gate [licon.11], the access gate
# (1.5), 0.325 to the pull-down gate (the pull-down's wider diffusion starts 0.075 past the
# access gate's poly [poly.4] and runs 0.25 before the pull-down gate [poly.7]), the pull-down
# gate (0.15), 0.145 to the centre of the VSS contact: 0.14 + 1.5 + 0.325 + 0.15 + 0.145 = 2.26.
H = 2.26
# Along the wordline: the p-tap on the top edge sits 0.27 from the n-diffusion on both sides
# [diff/tap.3] and is 0.18 wide (area 0.0701 [psd.10b] at 0.41 tall) -> XN = 0.635; the
# n-diffusion 0.34 from the n-well [diff/tap.9] and the well 0.18 round the p-diffusion
# [diff/tap.8] -> XP = XN + 0.94; the two pull-up gates overlap in y, so their poly blocks are
# 0.21 apart [poly.2] -> W = 2 XP + 0.89.
XN = 0.635
XP = XN + 0.94
W = 2 * XP + 0.89
XC = W / 2

CON = 0.17    # licon and mcon side
HC = CON / 2
VIA_S = 0.15  # via side

# y of the features of the left half
PG_Y0, PG_Y1 = HC + 0.055, HC + 0.055 + L_PG          # 0.14 .. 1.64
QN_Y = PG_Y1 + 0.055 + HC                              # Q contact on the n-diffusion, 1.78
JOG_Y = PG_Y1 + 0.075                                  # pull-down diffusion widens here, 1.715
PD_Y0 = JOG_Y + 0.25                                   # 1.965
PD_Y1 = PD_Y0 + L_PD                                   # 2.115
PU_Y1 = PD_Y1                                          # pull-up gate top, 2.115
PU_Y0 = PU_Y1 - L_PU                                   # 1.115
QP_Y = PU_Y0 - 0.055 - HC                              # Q contact on the p-diffusion, 0.975
QPC_Y = 0.43                                           # Q-net poly contact (from the right half)
QBPC_Y = H - QPC_Y                                     # QB-net poly contact on the right half
DIFF_END = HC + 0.06                                   # diffusion past an edge contact [licon.5c]
# VSS metal-1 line: as far from BL as its li allows (the VSS li on the top edge ends 0.17
# from the VDD li [li.3]), to keep the bitline's coupling to it low
X_VSS = XP - HC - 0.08 - 0.17 - HC
# n-tap of the left half on the top edge: 0.27 from the p-diffusion [diff/tap.3], 0.42 long;
# its n+ implant spans NTAP_NSDM in x (the precharge under a column bridges to it)
NTAP_X0 = XP + W_PU / 2 + 0.27
NTAP_L = 0.42
NTAP_NSDM = (NTAP_X0 - IMPL_ENC, NTAP_X0 + NTAP_L + IMPL_ENC)


# where a level above finds the cell's lines (x of the vertical ones, y of the horizontal ones)
TRACKS = {"BL": XN, "BLB": round(W - XN, 3), "VDD": round(XC, 3),
          "VSS": (round(X_VSS, 3), round(W - X_VSS, 3)), "WL": round(H / 2, 3), "VSS_M2": (0.0, H)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def half_shapes():
    """Rectangles of the left half (and of the shared shapes), as (layer, x0, y0, x1, y1)."""
    s = []

    def r(layer, x0, y0, x1, y1):
        s.append((layer, x0, y0, x1, y1))

    def box(layer, x, y, hx, hy):
        r(layer, x - hx, y - hy, x + hx, y + hy)

    # ---- left n-diffusion: access (W 0.42) below, pull-down (W 0.55, widened outward) above
    r(DIFF, XN - W_PG / 2, -DIFF_END, XN + W_PG / 2, JOG_Y)
    nd_x0 = XN + W_PG / 2 - W_PD   # outer edge of the pull-down part
    r(DIFF, nd_x0, JOG_Y, XN + W_PG / 2, H + DIFF_END)
    # p-tap on the top edge beside the VSS contact, 0.27 from this n-diffusion and from the left
    # neighbour's [diff/tap.3], 0.41 tall (licon 0.12 inside it along y [licon.7])
    ptap_x = nd_x0 - 0.27 - 0.09
    r(TAP, ptap_x - 0.09, H - 0.205, ptap_x + 0.09, H + 0.205)
    # implants, 0.125 past the diffusion or tap they cover [nsd.5a, psd.5a]: n+ over the
    # n-diffusion (its wider pull-down part gets a second n+ rectangle, drawn last), p+ round
    # the tap. Beside the access part the n+ clears the p+ of the left neighbour's tap on the
    # bottom edge: that tap is 0.27 from the access diffusion, so the two implants end 0.02 apart
    r(NSDM, XN - W_PG / 2 - IMPL_ENC, -0.27, XN + W_PG / 2 + IMPL_ENC, H + 0.27)
    r(PSDM, ptap_x - 0.09 - IMPL_ENC, H - 0.33, ptap_x + 0.09 + IMPL_ENC, H + 0.33)

    # ---- left p-diffusion; n-tap on the top edge, 0.27 inside it [diff/tap.3], as tall as its
    # contact (0.055 above the gate poly [poly.5]) and 0.42 long (0.12 round the contact along
    # x [licon.7], area 0.0701 [nsd.10b])
    r(DIFF, XP - W_PU / 2, QP_Y - DIFF_END, XP + W_PU / 2, H + DIFF_END)
    ntap_x = NTAP_X0 + NTAP_L / 2
    r(TAP, NTAP_X0, H - HC, NTAP_X0 + NTAP_L, H + HC)
    r(PSDM, XP - W_PU / 2 - IMPL_ENC, QP_Y - DIFF_END - IMPL_ENC, XP + W_PU / 2 + IMPL_ENC,
      H + 0.27)
    # n+ 0.125 round the n-tap [nsd.5a]; it ends 0.02 from the p-diffusion's p+
    r(NSDM, NTAP_NSDM[0], H - 0.21, NTAP_NSDM[1], H + 0.21)
    # p+ bridge between the two pull-ups' implants, which face each other 0.22 apart (under
    # the 0.38 spacing [psdm.1]); self-symmetric
    r(PSDM, XP + W_PU / 2 + IMPL_ENC, QP_Y - DIFF_END - IMPL_ENC, W - XP - W_PU / 2 - IMPL_ENC,
      H - (QP_Y - DIFF_END - IMPL_ENC))

    # ---- n-well and high-Vt implant over both pull-ups (self-symmetric, drawn once)
    r(NWELL, XP - W_PU / 2 - 0.18, -0.325, W - XP + W_PU / 2 + 0.18, H + 0.325)
    r(HVTP, XP - W_PU / 2 - 0.18, -0.325, W - XP + W_PU / 2 + 0.18, H + 0.325)

    # ---- poly
    # access gate, WL
    r(POLY, XN - W_PG / 2 - 0.13, PG_Y0, XN + W_PG / 2 + 0.13, PG_Y1)
    # stub to the WL poly contact on the left edge (shared with the left neighbour)
    r(POLY, 0.0, H / 2 - HC - 0.05, XN - W_PG / 2, H / 2 + HC + 0.05)
    box(POLY, 0.0, H / 2, HC + 0.08, HC + 0.05)
    box(LICON, 0.0, H / 2, HC, HC)
    box(NPC, 0.0, H / 2, HC + 0.1, HC + 0.1)
    box(LI1, 0.0, H / 2, HC + 0.085, HC)
    box(MCON, 0.0, H / 2, HC, HC)
    box(MET1, 0.0, H / 2, 0.15, 0.16)
    box(VIA, 0.0, H / 2, VIA_S / 2, VIA_S / 2)
    # QB gate: pull-down strip, pull-up block, and a run to the QB poly contact on the right half
    r(POLY, nd_x0 - 0.13, PD_Y0, XP, PD_Y1)
    r(POLY, XP - W_PU / 2 - 0.13, PU_Y0, XP + W_PU / 2 + 0.13, PU_Y1)
    r(POLY, XP, PD_Y0, W - XP + HC + 0.05, PD_Y1)
    r(POLY, W - XP - HC - 0.05, QBPC_Y - HC - 0.08, W - XP + HC + 0.05, PD_Y1)
    box(LICON, W - XP, QBPC_Y, HC, HC)
    box(NPC, W - XP, QBPC_Y, HC + 0.1, HC + 0.1)

    # ---- contacts on diffusion and taps
    box(LICON, XN, 0.0, HC, HC)            # BL
    box(LICON, XN, QN_Y, HC, HC)           # Q (n)
    box(LICON, XN, H, HC, HC)              # VSS
    box(LICON, ptap_x, H, HC, HC)          # p-tap
    box(LICON, XP, QP_Y, HC, HC)           # Q (p)
    box(LICON, XP, H, HC, HC)              # VDD
    box(LICON, ntap_x, H, HC, HC)          # n-tap

    # ---- li
    box(LI1, XN, 0.0, HC + 0.085, HC)                              # BL pad
    r(LI1, XN - HC - 0.08, QN_Y - HC, XP + HC, QN_Y + HC)          # Q: n contact to p strip
    r(LI1, XP - HC, QPC_Y - HC - 0.08, XP + HC, QN_Y + HC)         # Q: strip down to poly contact
    r(LI1, ptap_x - HC - 0.08, H - HC, X_VSS + HC, H + HC)         # VSS: tap, contact, mcon
    r(LI1, XP - HC - 0.08, H - HC, ntap_x + HC + 0.08, H + HC)     # VDD: contact, mcon, tap

    # ---- mcon, metal 1, via
    box(MCON, XN, 0.0, HC, HC)                                     # BL
    box(MCON, X_VSS, H, HC, HC)                                    # VSS
    box(MCON, XC - 0.1, H, HC, HC)                                 # VDD (left half)
    r(MET1, XN - 0.115, -0.16, XN + 0.115, H + 0.16)               # BL
    r(MET1, X_VSS - 0.07, -0.16, X_VSS + 0.07, H + 0.16)           # VSS line
    box(MET1, X_VSS, H, 0.15, 0.16)                                # VSS pads (via, mcon)
    box(MET1, X_VSS, 0.0, 0.15, 0.16)
    box(VIA, X_VSS, H, VIA_S / 2, VIA_S / 2)
    box(VIA, X_VSS, 0.0, VIA_S / 2, VIA_S / 2)
    r(MET1, XC - 0.215, -0.16, XC + 0.215, H + 0.16)               # VDD (self-symmetric)

    # ---- metal 2: WL in the middle, VSS on the edges (extended past the side edges so that
    # the vias on the edges are enclosed and neighbours overlap)
    r(MET2, -0.16, H / 2 - 0.16, W + 0.16, H / 2 + 0.16)
    r(MET2, -0.16, H - 0.16, W + 0.16, H + 0.16)

    # ---- n+ over the pull-down part of the n-diffusion, 0.125 past its outer edge [nsd.5a];
    # drawn last so that the indices by which the replica column (layout/rt_col.py) leaves
    # shapes out stay those of the shapes above
    r(NSDM, nd_x0 - IMPL_ENC, JOG_Y - IMPL_ENC, XN + W_PG / 2 + IMPL_ENC, H + 0.27)
    return s


def build(labels=True):
    """Return (cell, (pitch_x, pitch_y)) for rt_cell.

    labels=False leaves out the labels and pin shapes, for an array whose own top cell names
    the nets (a flattened extraction would otherwise see sixteen nets called Q)."""
    cell = gdstk.Cell("rt_cell")
    for layer, x0, y0, x1, y1 in half_shapes():
        rect(cell, layer, x0, y0, x1, y1)
        rect(cell, layer, W - x0, H - y0, W - x1, H - y1)   # the right half, turned 180 degrees
    if not labels:
        return cell, (round(W, 3), H)
    texts = [
        (MET1_LABEL, "BL", XN, H / 2),
        (MET1_LABEL, "BLB", W - XN, H / 2),
        (MET1_LABEL, "VDD", XC, H / 2),
        (MET1_LABEL, "VSS", X_VSS, H / 2),
        (MET2_LABEL, "WL", XC, H / 2),
        (LI1_LABEL, "Q", XP, 1.3),
        (LI1_LABEL, "QB", W - XP, H - 1.3),
    ]
    for layer, text, x, y in texts:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    # pin shapes under the port labels (metal 1 bitlines and supplies, metal 2 wordline)
    for text, x in (("BL", XN), ("BLB", W - XN), ("VSS", X_VSS)):
        rect(cell, MET1_PIN, x - 0.07, H / 2 - 0.07, x + 0.07, H / 2 + 0.07)
    rect(cell, MET1_PIN, XC - 0.07, H / 2 - 0.07, XC + 0.07, H / 2 + 0.07)
    rect(cell, MET2_PIN, XC - 0.07, H / 2 - 0.07, XC + 0.07, H / 2 + 0.07)
    return cell, (round(W, 3), H)


def main():
    cell, pitch = build()
    lib = gdstk.Library("rt_cell", unit=1e-6, precision=1e-9)
    lib.add(cell)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout", "rt_cell.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    print(f"wrote {os.path.relpath(out, root)}: pitch {pitch[0]:.3f} x {pitch[1]:.3f} um, "
          f"area {pitch[0] * pitch[1]:.3f} um2")


if __name__ == "__main__":
    main()

"""The replica equation, term by term, and its integrated form on each line's own level.

First order (architecture, replica timing):

    split(code) = Vsw C_RBL(code) / (k C_col) + Icell t_res / C_col,  C_RBL(code) = C_RBL0 + code dC

The k replica cells pull RBL from its precharged level through the detector's swing Vsw in
T = C_RBL Vsw / (k Icell); the selected bitline, carrying C_col = Cbit + C_DL, falls by Icell T / C_col.

Integrated form (what the model predicts): each line follows its own charge balance from the
wordlines' edge w(t) (WL15 and RWL together) until RBL reaches V_trip at t_trip:

    C_RBL(code, v) dv/dt = -k I_rep(v, w) + i_kick,RBL(t)            RBL
    Cbit(v) dv/dt = -I_cell(v, w) + i_kick,BL(t) - I_mux(v, u)        BL15
    C_DL(u) du/dt = I_mux(v, u)                                       DL, through the selected leg
    (the same for BLB15 and DLB, with BLB15's own small current and kick)

  I(v, w)      DC currents at each line level and wordline level (k replica cells; row 15's cell)
  I_mux(v, u)  the selected mux leg's DC current from BL to DL
  Cbit, C_DL   by charge over swing, slowly, over the whole swing (C_DL from what the source
               draws beyond BL's own charge, over DL's fall)
  C_RBL(code, v)  by charge over swing at the k replica cells' own current, so the trim
               switches' lag at that rate is in it
  i_kick       the charge the wordlines' edge pushes into each line beyond its DC current
               (each line held at its precharged level while the wordlines rise)

The reference line is also pulled down through its coupling to the falling lines beside it:

    BLB_eff = BLB - a_BL (BL(0) - BL) - a_RBL (RBL(0) - RBL),   a = C_couple / C_BLB

(BLB15 falls a_BL per volt of BL15's fall, a_RBL per volt of RBL's, on the same ramps), and

    split(code) = BLB_eff - BL at t_trip + t_res        (DLB_eff - DL on the data lines)
"""
import numpy as np

DT = 0.1e-12     # integration step; 0.05 ps moved no split by more than 0.1 mV (tt)


def c_profile(t, v, current, t_on, settle=20e-12, dv=0.005):
    """C(v) = I / (-dv/dt) along a constant-current ramp whose source turns on at t_on.

    Sampled on a dv grid from the line's level `settle` after t_on (the source's own 10 ps
    edge, and as much again) down to the lowest level reached; above that, the first value
    holds. Returns (levels ascending, C ascending in level) for np.interp.
    """
    m = t >= t_on + settle
    t, v = t[m], v[m]
    vmin = np.minimum.accumulate(v)
    keep = np.concatenate([[True], vmin[1:] < vmin[:-1]])
    tv, vv = t[keep], vmin[keep]
    grid = np.arange(vv[0], vv[-1], -dv)
    tg = np.interp(-grid, -vv, tv)
    c = current * np.diff(tg) / dv
    mid = (grid[1:] + grid[:-1]) / 2
    return mid[::-1], c[::-1]


def c_dl_profile(t, v, u, current, cbit, t_on, settle=20e-12, dv=0.005):
    """C_DL(u) from a ramp on BL with DL joined through the mux leg: what the source draws
    beyond BL's own charge, I - Cbit(v) |dv/dt|, over DL's fall |du/dt|, against DL's level u.
    cbit = (levels, values) of Cbit(v)."""
    m = t >= t_on + settle
    t, v, u = t[m], v[m], u[m]
    umin = np.minimum.accumulate(u)
    keep = np.concatenate([[True], umin[1:] < umin[:-1]])
    tu, uu = t[keep], umin[keep]
    grid = np.arange(uu[0], uu[-1], -dv)
    tg = np.interp(-grid, -uu, tu)
    vg = np.interp(tg, t, v)
    dvdt = np.diff(vg) / np.diff(tg)
    vmid = (vg[1:] + vg[:-1]) / 2
    i_dl = current + np.interp(vmid, cbit[0], cbit[1]) * dvdt
    c = i_dl * np.diff(tg) / dv
    mid = (grid[1:] + grid[:-1]) / 2
    return mid[::-1], c[::-1]


def charge_over_swing(t, v, current, t_on, va, vb):
    """C between two levels va > vb that the line crosses on its ramp: I (t_b - t_a) / (va - vb)."""
    m = t >= t_on
    t, v = t[m], np.minimum.accumulate(v[m])
    ta = np.interp(-va, -v, t)
    tb = np.interp(-vb, -v, t)
    if not (v[0] > va > vb > v[-1]):
        raise ValueError(f"ramp does not cross {va:.3f} .. {vb:.3f} V")
    return current * (tb - ta) / (va - vb)


def coupling(t, line, other, t_on, span):
    """a = d(other)/d(line) over the line's first `span` volts of fall (least squares slope)."""
    i0 = np.searchsorted(t, t_on) - 1
    dl = line[i0] - line
    do = other[i0] - other
    m = (t >= t_on) & (dl > 0) & (dl < span)
    return float(np.sum(dl[m] * do[m]) / np.sum(dl[m] * dl[m]))


class Replica:
    """RBL at one code: C_RBL(code, v) dv/dt = -k I_rep(v, w) + i_kick(t).

    c: (levels ascending, values): C_RBL(code, v) by charge over swing at the k replica
    cells' own current; current: the k cells' DC current I(v, w); kick: (t, i).
    """

    def __init__(self, c, current, kick_t, kick_i, v0):
        self.c, self.current = c, current
        self.kt, self.ki = kick_t, kick_i
        self.v0 = v0
        self.state0 = np.array([v0])

    def ddt(self, s, w, t):
        ik = np.interp(t, self.kt, self.ki, left=0.0, right=0.0)
        return np.array([(-self.current(s[0], w) + ik) / np.interp(s[0], self.c[0], self.c[1])])


class Bitline:
    """A bitline and its data line through the selected mux leg: two nodes.

        Cbit(v) dv/dt = -I(v, w) + i_kick(t) - I_mux(v, u)      the bitline (BL15 or BLB15)
        C_DL(u) du/dt = I_mux(v, u)                              the data line (DL or DLB)

    cbit, cdl: (levels ascending, values) by charge over swing.
    """

    def __init__(self, cbit, cdl, current, mux, kick_t, kick_i, v0):
        self.cbit, self.cdl = cbit, cdl
        self.current, self.mux = current, mux
        self.kt, self.ki = kick_t, kick_i
        self.v0 = v0

    def ddt(self, v, u, w, t):
        im = self.mux(v, u)
        ik = np.interp(t, self.kt, self.ki, left=0.0, right=0.0)
        cb = np.interp(v, self.cbit[0], self.cbit[1])
        cd = np.interp(u, self.cdl[0], self.cdl[1])
        return (-self.current(v, w) + ik - im) / cb, im / cd


def kick_current(kick_t, held_i, current, v0, wl_of_t):
    """i_kick(t): what the held line's source took beyond the line's DC current at its level."""
    idc = np.array([current(v0, w) for w in wl_of_t(kick_t)])
    return held_i + idc


def integrate(rbl, bl, blb, vtrip, wl_of_t, t0, t_res=0.0, t_max=20e-9):
    """Euler on RBL (and its loads), BL/DL and BLB/DLB from t0 until RBL reaches V_trip, then
    t_res more. Returns t_trip and the levels at t_trip + t_res: RBL (at the trip), BL, DL,
    BLB, DLB.
    """
    t = t0
    q = rbl.state0.copy()
    s = np.array([bl.v0, bl.v0, blb.v0, blb.v0])    # BL, DL, BLB, DLB

    def step(s, w, t, h):
        a = bl.ddt(s[0], s[1], w, t)
        b = blb.ddt(s[2], s[3], w, t)
        return s + h * np.array([a[0], a[1], b[0], b[1]])

    hist = [(t, *s)]
    while True:
        w = float(wl_of_t(t))
        q_new = q + rbl.ddt(q, w, t) * DT
        s_new = step(s, w, t, DT)
        if q_new[0] <= vtrip:
            f = (q[0] - vtrip) / (q[0] - q_new[0])
            s = s + f * (s_new - s)
            t += f * DT
            hist.append((t, *s))
            break
        q, s, t = q_new, s_new, t + DT
        hist.append((t, *s))
        if t > t_max:
            raise RuntimeError("model: RBL does not reach V_trip")
    t_trip = t
    if t_res > 0:
        while t < t_trip + t_res:
            s = step(s, float(wl_of_t(t)), t, DT)
            t += DT
    elif t_res < 0:
        h = np.array(hist)
        s = np.array([np.interp(t_trip + t_res, h[:, 0], h[:, k]) for k in range(1, 5)])
    return t_trip, vtrip, s


def split(rbl, bl, blb, vtrip, a_bl, a_rbl, wl_of_t, t0, t_res=0.0):
    """The model's split BLB_eff - BL at RBL's trip (+ t_res); t_trip; BL, BLB_eff; DL split."""
    t_trip, r, s = integrate(rbl, bl, blb, vtrip, wl_of_t, t0, t_res)
    x, u, y, z = s
    y_eff = y - a_bl * (bl.v0 - x) - a_rbl * (rbl.v0 - r)
    z_eff = z - a_bl * (bl.v0 - u) - a_rbl * (rbl.v0 - r)
    return y_eff - x, t_trip, x, y_eff, z_eff - u


def split_equation(vsw, c_rbl, k, c_col, icell, t_res):
    """The architecture's first-order replica equation."""
    return vsw * c_rbl / (k * c_col) + icell * t_res / c_col

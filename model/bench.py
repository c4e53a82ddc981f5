"""The model bench (signoff/sram.toml, bench model; make model CORNER=tt).

A command bench: signoff runs it once a corner from the project's root, with the corner's kit
models in $SIGNOFF_HEADER and rt_col's extraction in $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR.
It simulates the read column's terms (model/column.py), builds the replica equation from them
(model/replica.py), compares the model's split at every code with the column's own simulated
split (WL15 and RWL rising together, so t_res = 0 in both), and adds offset, ripple and the
read-failure probability at the trimmed code (model/spread.py, model/ripple.py).

Figures: `name = number` lines (model.NAME); the rows are split_err_mv and pfail_ppm.
Any failed simulation, missing measure or model error exits non-zero with no row figure.
"""
import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import column, replica, ripple, spread          # noqa: E402
from model.spice import SimError, Spice                    # noqa: E402

CODES = range(8)
TRIMMED = 3            # the least trimmed code (architecture, trim: first passing code + 3)
# The offset bench's sigma over 30 fixed-seed samples at tt on the extracted rt_sa, the row
# sa_offset of `signoff run signoff/sram.toml` in the CI run of 6a41702 (the re-sized amplifier):
# 9.157 mV (7.345 mV for the amplifier before it, commit 47763da).
OFFSET_RUN_MV = 9.157
RIPPLE_PP = 0.060      # specification: 60 mV peak to peak ...
RIPPLE_F = 200e6       # ... at 200 MHz on VDD
PREB_TO_WL = 0.1e-9    # architecture, access step 2: precharge off to the wordlines' rise


def fig(name, value, fmt="%.6g"):
    print(f"{name} = " + (fmt % value))


def env(key):
    v = os.environ.get(key)
    if not v:
        raise SimError(f"${key} is not set (run through signoff sim)")
    return v


def main():
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    sp = Spice(work, header, netlist)
    print(f"# model of the replica equation at {corner}, {vdd} V; rt_col "
          + ("extracted" if sp.flat else "schematic"))

    # ---- the netlist's own counts and sizes
    if sp.flat:
        devs = spread.devices(sp.netlist_text, "rt_col")
        names = dict(rwl="rwl", rbl="xrep_rbl", rd1="xrep_rd1", dl="dl", dlb="dlb", tail="xsa_t",
                     wl="wl15", bl="bl15")
        rep_devs = sa_devs = cell_devs = devs
    else:
        rep_devs = spread.devices(sp.netlist_text, "rt_replica")
        sa_devs = spread.devices(sp.netlist_text, "rt_sa")
        cell_devs = spread.devices(sp.netlist_text, "rt_cell")
        names = dict(rwl="rwl", rbl="rbl", rd1="rd1", dl="dl", dlb="dlb", tail="t", wl="wl", bl="bl")
    k = len(spread.find(rep_devs, names["rwl"], names["rbl"]))
    access = spread.find(cell_devs, names["wl"], names["bl"])
    pair = [spread.find(sa_devs, names["dl"], names["tail"]), spread.find(sa_devs, names["dlb"], names["tail"])]
    stage1 = spread.find(rep_devs, names["rbl"], names["rd1"])
    if k < 1 or len(access) != 1 or not pair[0] or not pair[1] or len(stage1) != 2:
        raise SimError(f"netlist: k={k}, access {len(access)}, pair {len(pair[0])}/{len(pair[1])}, "
                       f"detector first stage {len(stage1)} devices")

    # ---- DC: Vsw from the detector's transfer (and its slope against VDD, for the ripple);
    # the currents at each line's level and wordline level
    vdds = [vdd, vdd - RIPPLE_PP / 2, vdd + RIPPLE_PP / 2]
    trips, cur = column.dc(sp, vdd, vdds)
    vtrip = trips[0]
    vsw = vdd - vtrip
    dtrip = (trips[2] - trips[1]) / (vdds[2] - vdds[1])
    rep_total, icell_tab, iblb_tab = cur["rep"], cur["bl"], cur["blb"]
    icell = float(icell_tab(vdd, vdd))
    irep_top = float(rep_total(vdd, vdd)) / k
    ik = k * irep_top

    # ---- charge over swing, one deck: the bitline at the cell's own current (column 15
    # selected; C_col seen at speed, and BLB15's coupling to it); BL15 and BLB15 at 10 uA with
    # column 15 not selected and selected (Cbit, C_DL, as benches/col.sp, and over the whole
    # swing); RBL slowly at every code (25 uA a code step: the static C_RBL(code) of the
    # equation, RBL's coupling to BLB15)
    tw = column.TW
    sw = vdd + 0.1 - vtrip
    slow = 10e-6
    specs = [("bl", 0, 1, 0.0, icell, tw + 1.3 * 50e-15 * (vdd - 0.3) / icell, 2e-12),
             ("cbit", 0, 0, 0.0, slow, tw + 25e-15 * (vdd - 0.2) / slow, 10e-12),
             ("ccol", 0, 1, 0.0, slow, tw + 55e-15 * (vdd - 0.2) / slow, 10e-12),
             ("cbitb", 0, 0, 0.0, 0.0, tw + 60e-15 * 0.2 / slow, 5e-12, {"iblb": slow}),
             ("ccolb", 0, 1, 0.0, 0.0, tw + 60e-15 * 0.2 / slow, 5e-12, {"iblb": slow})]
    specs += [(f"slow{c}", c, 1, 25e-6 * (1 + c), 0.0, tw + 150e-15 * sw / 25e-6, 20e-12)
              for c in CODES]
    ra = column.ramps(sp, "ramps", specs)

    def start(r, key):
        return float(r[key][np.searchsorted(r["t"], tw) - 1])

    rb = ra["bl"]
    v0 = {"bl": start(rb, "bl"), "blb": start(rb, "blb")}
    ccol_dyn = replica.charge_over_swing(rb["t"], rb["bl"], icell, tw, v0["bl"] - 0.02, v0["bl"] - 0.12)
    a_bl = replica.coupling(rb["t"], rb["bl"], rb["blb"], tw, v0["bl"] - vtrip)
    cst = {}
    for key, line in (("cbit", "bl"), ("ccol", "bl"), ("cbitb", "blb"), ("ccolb", "blb")):
        r = ra[key]
        b0 = start(r, line)
        cst[key] = replica.charge_over_swing(r["t"], r[line], slow, tw, b0 - 0.02, b0 - 0.12)
    cbit, ccol, cbitb, ccolb = cst["cbit"], cst["ccol"], cst["cbitb"], cst["ccolb"]
    # Cbit(v) and C_DL(u) over the whole swing, from the same two slow ramps (BL15 alone; BL15
    # with DL through the selected leg)
    cbit_v = replica.c_profile(ra["cbit"]["t"], ra["cbit"]["bl"], slow, tw)
    cdl_u = replica.c_dl_profile(ra["ccol"]["t"], ra["ccol"]["bl"], ra["ccol"]["dl"], slow, cbit_v, tw)
    crbl_stat, a_rbl, v0_rbl = {}, {}, {}
    for c in CODES:
        r = ra[f"slow{c}"]
        if r["rbl"][-1] > vtrip - 0.02:
            raise SimError(f"RBL's slow ramp at code {c} does not reach the trip")
        v0_rbl[c] = start(r, "rbl")
        crbl_stat[c] = replica.charge_over_swing(r["t"], r["rbl"], 25e-6 * (1 + c), tw, v0_rbl[c] - 0.05, vtrip)
        a_rbl[c] = replica.coupling(r["t"], r["rbl"], r["blb"], tw, v0_rbl[c] - vtrip)
    c_rbl0 = crbl_stat[0]
    dc = (crbl_stat[7] - crbl_stat[0]) / 7
    # second deck: RBL at every code at the k replica cells' own current: C_RBL(code, v) as
    # RBL sees it at speed, with the trim switches' lag; the static C_RBL(code) bounds its length
    specs = [(f"rbl{c}", c, 1, ik, 0.0, tw + 1.5 * crbl_stat[c] * sw / ik + 50e-12, 2e-12) for c in CODES]
    ra.update(column.ramps(sp, "ramps_rbl", specs))
    crbl_prof, crbl_dyn = {}, {}
    for c in CODES:
        r = ra[f"rbl{c}"]
        if r["rbl"][-1] > vtrip - 0.02:
            raise SimError(f"RBL's ramp at code {c} does not reach the trip")
        crbl_prof[c] = replica.c_profile(r["t"], r["rbl"], ik, tw)
        crbl_dyn[c] = replica.charge_over_swing(r["t"], r["rbl"], ik, tw, start(r, "rbl") - 0.05, vtrip)

    # ---- the wordlines' kick on each line, held at its precharged level
    kk = column.kick(sp, vdd, {"rbl": v0_rbl[0], "bl": v0["bl"], "blb": v0["blb"]})

    def wl_of_t(t):
        """The wordlines' edge, t from the start of their rise."""
        return column.wordline(np.asarray(t) + tw, vdd)

    ik_rbl = replica.kick_current(kk["t"], kk["rbl"], rep_total, v0_rbl[0], wl_of_t)
    ik_bl = replica.kick_current(kk["t"], kk["bl"], icell_tab, v0["bl"], wl_of_t)
    ik_blb = replica.kick_current(kk["t"], kk["blb"], iblb_tab, v0["blb"], wl_of_t)
    qk = {n: float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(kk["t"])))
          for n, i in (("rbl", ik_rbl), ("bl", ik_bl), ("blb", ik_blb))}

    # ---- the model at every code: RBL on its own; each bitline with its data line through
    # the selected mux leg
    bl_line = replica.Bitline(cbit_v, cdl_u, icell_tab, cur["mux"], kk["t"], ik_bl, v0["bl"])
    flat = np.array([0.0, 3.0])
    blb_line = replica.Bitline((flat, np.full(2, cbitb)), (flat, np.full(2, ccolb - cbitb)), iblb_tab,
                               cur["muxb"], kk["t"], ik_blb, v0["blb"])
    model, t_model, eq, lv_bl, lv_blb, model_dl = {}, {}, {}, {}, {}, {}
    for c in CODES:
        rbl_line = replica.Replica(crbl_prof[c], rep_total, kk["t"], ik_rbl, v0_rbl[c])
        model[c], t_model[c], lv_bl[c], lv_blb[c], model_dl[c] = replica.split(rbl_line, bl_line, blb_line, vtrip, a_bl, a_rbl[c],
                                             wl_of_t, -10e-12)
        eq[c] = replica.split_equation(vsw, c_rbl0 + c * dc, k, ccol, icell, 0.0)

    # ---- the column's own split at every code (the reference), one deck; a code whose RBL
    # has not tripped by its stop time is run again, once, three times longer
    sim = column.reads(sp, "reads", vtrip, {c: tw + 1.3 * t_model[c] + 0.15e-9 for c in CODES})
    late = [c for c in CODES if sim[c] is None]
    if late:
        sim.update(column.reads(sp, "reads_late", vtrip, {c: tw + 3 * t_model[c] + 0.5e-9 for c in late}))
    for c in CODES:
        if sim[c] is None:
            raise SimError(f"read at code {c}: RBL never reaches V_trip {vtrip:.4f} V")

    # ---- offset, spreads, ripple, P_fail at the trimmed code
    kit = spread.Kit(header)
    s_dl, s_dlb = (spread.side_sigma(kit, p) for p in pair)
    off_pelgrom = math.hypot(s_dl, s_dlb)
    off = max(off_pelgrom, OFFSET_RUN_MV * 1e-3)
    acc = access[0]
    sig_vt_acc = kit.sigma_vt(acc["model"], acc["w"], acc["l"], acc["mult"])
    dw = icell_tab.w[1] - icell_tab.w[0]
    v_mid = vdd - model[TRIMMED] / 2
    gm_over_i = (icell_tab(v_mid, vdd) - icell_tab(v_mid, vdd - dw)) / dw / icell_tab(v_mid, vdd)
    rel_cell = gm_over_i * sig_vt_acc
    sig_stage = [kit.sigma_vt(d["model"], d["w"], d["l"], d["mult"]) for d in stage1]
    sig_trip = math.sqrt(sum(s * s for s in sig_stage)) / 2
    rel_rep = math.sqrt(rel_cell ** 2 / k + (sig_trip / vsw) ** 2)
    s3 = model[TRIMMED]
    sig_cell, sig_rep = s3 * rel_cell, s3 * rel_rep
    window = PREB_TO_WL + t_model[TRIMMED]
    r_split, r_cm = ripple.terms(s3, vsw, dtrip, RIPPLE_PP / 2, RIPPLE_F, window)
    mu = s3 - r_split
    sigma = math.sqrt(off ** 2 + sig_cell ** 2 + sig_rep ** 2)
    pf = spread.pfail(mu, sigma)

    # ---- print
    err = {c: model[c] - sim[c]["split"] for c in CODES}
    err_eq = {c: eq[c] - sim[c]["split"] for c in CODES}
    print("# terms of the replica equation")
    fig("vtrip_v", vtrip)
    fig("vsw_v", vsw)
    fig("k", k, "%d")
    fig("icell_ua", icell * 1e6)
    fig("irep_ua", irep_top * 1e6)
    fig("c_rbl0_ff", c_rbl0 * 1e15)
    fig("dc_ff", dc * 1e15)
    fig("cbit_ff", cbit * 1e15)
    fig("cdl_ff", (ccol - cbit) * 1e15)
    fig("ccol_ff", ccol * 1e15)
    fig("cbitb_ff", cbitb * 1e15)
    fig("cdlb_ff", (ccolb - cbitb) * 1e15)
    fig("ccol_dyn_ff", ccol_dyn * 1e15)
    fig("tres_ps", 0.0)
    print("# precharged levels, the wordlines' kick (charge into each line), couplings onto BLB15")
    fig("v0_rbl_v", v0_rbl[0])
    fig("v0_bl_v", v0["bl"])
    fig("v0_blb_v", v0["blb"])
    fig("qkick_rbl_fc", qk["rbl"] * 1e15)
    fig("qkick_bl_fc", qk["bl"] * 1e15)
    fig("qkick_blb_fc", qk["blb"] * 1e15)
    fig("a_bl", a_bl)
    fig("a_rbl", a_rbl[TRIMMED])
    print("# code: C_RBL static / at the replica's current (fF), t_trip model / sim (ps), "
          "split equation / model / sim on BL15, model / sim on DL (mV), model - sim on BL15 (mV), "
          "BL15 model / sim, BLB15 model / sim (V)")
    for c in CODES:
        print(f"# {c}: {crbl_stat[c]*1e15:7.1f} {crbl_dyn[c]*1e15:7.1f}  {t_model[c]*1e12:6.1f} "
              f"{sim[c]['t_trip']*1e12:6.1f}  {eq[c]*1e3:6.1f} {model[c]*1e3:6.1f} "
              f"{sim[c]['split']*1e3:6.1f} {model_dl[c]*1e3:6.1f} {sim[c]['split_dl']*1e3:6.1f}  {err[c]*1e3:+6.1f}  "
              f"{lv_bl[c]:.4f} {sim[c]['bl']:.4f}  {lv_blb[c]:.4f} {sim[c]['blb']:.4f}")
    for c in CODES:
        fig(f"c_rbl{c}_ff", crbl_stat[c] * 1e15)
        fig(f"split{c}_eq_mv", eq[c] * 1e3)
        fig(f"split{c}_model_mv", model[c] * 1e3)
        fig(f"split{c}_sim_mv", sim[c]["split"] * 1e3)
    fig("split_eq_err_mv", max(abs(e) for e in err_eq.values()) * 1e3)
    print("# offset, spreads, ripple at the trimmed code")
    fig("offset_pelgrom_mv", off_pelgrom * 1e3)
    fig("offset_run_mv", OFFSET_RUN_MV)
    fig("sigma_cell_pct", rel_cell * 100)
    fig("sigma_rep_pct", rel_rep * 100)
    fig("sigma_trip_mv", sig_trip * 1e3)
    fig("dvtrip_dvdd", dtrip)
    fig("ripple_cm_mv", r_cm * 1e3)
    fig("ripple_split_mv", r_split * 1e3)
    fig("trimmed_code", TRIMMED, "%d")
    fig("sigma_split_mv", sigma * 1e3)
    fig("margin_sigma", mu / sigma)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {sp.runs} ngspice runs, {cpu.ru_utime + cpu.ru_stime:.1f} CPU-s in ngspice")
    fig("split_err_mv", max(abs(e) for e in err.values()) * 1e3)
    fig("pfail_ppm", pf * 1e6, "%.4g")


if __name__ == "__main__":
    try:
        main()
    except (SimError, RuntimeError, ValueError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)

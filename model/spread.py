"""Mismatch spreads by Pelgrom from the kit's own parameters, and the read-failure probability.

The kit gives each device a threshold shift delvto = ... + sw_mm_vth0_<device> * AGAUSS(0,1,1)
/ sqrt(l w mult) (times a size factor for the nfet): its sigma is read here from the kit's
models_global.spice (sw_mm_vth0_*) and models_fet.spice (the device's delvto expression), at
each instance's W and L as the netlist draws it (a finger is an instance of its own).

    offset:    sigma_off^2 = sigma_DL^2 + sigma_DLB^2 of the amplifier's input pair, each side the
               mean of its fingers (the other devices of the StrongARM are left out: the offset
               bench's own sigma is printed beside it, and P_fail takes the larger)
    cell:      sigma_I / I = (dI/dw / I) sigma_Vt(access): a threshold shift of the access device
               acts as a shift of its gate, whose slope the bench's DC table gives
    replica:   k cells average: (sigma_I / I) / sqrt(k); the detector's trip moves half of its
               first stage's nfet and pfet shifts (a balanced first stage), against Vsw

    P_fail = P(split - offset < 0) = erfc(mu / (sqrt(2) sigma)) / 2,
    mu = split(trimmed code) - ripple's split term,  sigma^2 = sigma_off^2 + sigma_cell^2 + sigma_rep^2
"""
import math
import re


def kit_files(header):
    """The kit's models_global.spice and models_fet.spice, as $SIGNOFF_HEADER includes them."""
    inc = re.findall(r"^\.include\s+(\S+)", open(header).read(), re.M | re.I)
    glob = [p for p in inc if p.endswith("models_global.spice")]
    fet = [p for p in inc if p.endswith("models_fet.spice")]
    if len(glob) != 1 or len(fet) != 1:
        raise RuntimeError("header: the kit's models_global.spice or models_fet.spice not found")
    return glob[0], fet[0]


class Kit:
    def __init__(self, header):
        g, f = kit_files(header)
        self.mm = {m.group(1).lower(): float(m.group(2)) for m in
                   re.finditer(r"^\+\s*(sw_mm_vth0_\S+)\s*=\s*([-+0-9.eE]+)", open(g).read(), re.M)}
        self.fet = open(f).read()

    def sigma_vt(self, model, w, l, mult=1.0):
        """sigma of delvto (V) of one instance: delvto at AGAUSS = 1 less delvto at 0."""
        m = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s.*?(?=^\.ends)", self.fet, re.M | re.S | re.I)
        if not m:
            raise RuntimeError(f"kit: no subcircuit {model}")
        block = m.group(0)
        exprs = {}
        for key in ("swx_vth", "delvto"):
            e = re.search(r"\b" + key + r"\s*=\s*'?\{?([^}\n']+)", block)
            if e:
                exprs[key] = e.group(1)
        if "delvto" not in exprs:
            raise RuntimeError(f"kit: no delvto in {model}")

        def value(g):
            env = {"w": w, "l": l, "mult": mult, "sqrt": math.sqrt, "g": g}

            def ev(expr):
                expr = re.sub(r"AGAUSS\s*\(\s*0\s*,\s*1(\.0)?\s*,\s*1\s*\)", "g", expr, flags=re.I)
                expr = re.sub(r"\bswx_vth\b", "(" + str(env.get("swx_vth", 0.0)) + ")", expr)
                for name in set(re.findall(r"\b[a-zA-Z_]\w*\b", expr)):
                    low = name.lower()
                    if low in ("w", "l", "mult", "sqrt", "g"):
                        continue
                    if low.startswith("sw_mm_vth0_"):
                        val = self.mm[low]
                    elif low in ("mismatch_factor", "mc_mm_switch"):
                        val = 1.0
                    else:
                        val = 0.0     # corner and process shifts: the same in both evaluations
                    expr = re.sub(r"\b" + name + r"\b", repr(val), expr)
                return eval(expr, {"__builtins__": {}}, env)
            if "swx_vth" in exprs:
                env["swx_vth"] = ev(exprs["swx_vth"])
            return ev(exprs["delvto"])
        return value(1.0) - value(0.0)


def devices(netlist_text, subckt):
    """Instances of the kit's MOS devices in one subcircuit: dicts of nets, model, w, l, mult."""
    m = re.search(r"^\.subckt\s+" + subckt + r"\s.*?(?=^\.ends)", netlist_text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"netlist: no subcircuit {subckt}")
    lines = m.group(0).replace("\n+", " ").splitlines()
    out = []
    for ln in lines:
        tok = ln.split()
        if not tok or not tok[0].upper().startswith("X") or len(tok) < 6:
            continue
        if "sky130_fd_pr__" not in tok[5]:
            continue
        p = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", ln))
        out.append({"d": tok[1].lower(), "g": tok[2].lower(), "s": tok[3].lower(), "model": tok[5],
                    "w": float(p.get("w", 0)), "l": float(p.get("l", 0)),
                    "mult": float(p.get("m", p.get("mult", 1)))})
    return out


def find(devs, gate, terminal):
    return [d for d in devs if d["g"] == gate and terminal in (d["d"], d["s"])]


def side_sigma(kit, devs):
    """A side of fingers in parallel: sigma of their mean shift (weighted by width)."""
    wt = sum(d["w"] * d["mult"] for d in devs)
    return math.sqrt(sum((d["w"] * d["mult"] / wt) ** 2 * kit.sigma_vt(d["model"], d["w"], d["l"], d["mult"]) ** 2
                         for d in devs))


def pfail(mu, sigma):
    return 0.5 * math.erfc(mu / (math.sqrt(2.0) * sigma))

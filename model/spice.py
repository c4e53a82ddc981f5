"""Running ngspice for the model bench: decks on the extracted column, binary raw files back.

Every deck includes $SIGNOFF_HEADER (the kit's models at the corner, its temperature and the
project's [spice] options) and $SIGNOFF_NETLIST (rt_col's extraction), and then sets bypass=0:
with the project's bypass=1, a charge-over-swing ramp of 0.1 mV/ps read C_RBL(0) as 111.7 fF
against 100.5 fF without it (the same ramp, tt), as a bypassed device keeps its old charge while
the line creeps; the reference reads moved by 1 to 5 mV. One thread a run (num_threads=1).
A run that fails, a missing raw file or an error line in ngspice's log raises SimError, and the
bench then exits non-zero.
"""
import os
import re
import subprocess

import numpy as np


class SimError(RuntimeError):
    pass


class Spice:
    def __init__(self, workdir, header, netlist):
        self.dir = os.path.abspath(workdir)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        text = open(netlist).read()
        # rt_col's flat extraction names inner nets xrep_rbl, xc15_q; the schematic xrep.rbl
        self.flat = "xrep_rbl" in text.lower()
        self.netlist_text = text
        self.runs = 0

    def node(self, path):
        """The deck's name of a net of rt_col, given as in the schematic (xrep.rbl, bl15)."""
        return "xdut." + (path.replace(".", "_") if self.flat else path)

    def run(self, name, body, control):
        """Write NAME.sp (the body, then a .control block), run it; return the log text."""
        deck = "\n".join([
            f"* model bench: {name}",
            f".include {self.header}",
            ".option bypass=0",
            f".include {self.netlist}",
            body,
            ".control",
            "set num_threads=1",
            control,
            ".endc",
            ".end",
            "",
        ])
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", path], cwd=self.dir, capture_output=True, text=True)
        log = r.stdout + r.stderr
        with open(os.path.join(self.dir, name + ".log"), "w") as f:
            f.write(log)
        self.runs += 1
        bad = [l for l in log.splitlines()
               if re.search(r"\berror\b|aborted|too small|singular", l, re.I)
               and "Reference value" not in l]
        if r.returncode != 0 or bad:
            raise SimError(f"{name}: ngspice exit {r.returncode}; " + "; ".join(bad[:3]))
        return log

    def raw(self, name):
        """A binary raw file written by `write NAME.raw`, as {vector name: array}."""
        path = os.path.join(self.dir, name + ".raw")
        if not os.path.exists(path):
            raise SimError(f"{name}.raw was not written")
        return read_raw(path)


def read_raw(path):
    """ngspice's binary raw file (real data, one plot) as {name: numpy array}."""
    blob = open(path, "rb").read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise SimError(f"{path}: not a binary raw file")
    head = blob[:mark].decode(errors="replace")
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:", 2)[-1], re.M)
    if len(names) != nvar or npts < 2:
        raise SimError(f"{path}: {len(names)} names for {nvar} variables, {npts} points")
    data = np.frombuffer(blob[mark + 8: mark + 8 + 8 * nvar * npts], dtype="<f8")
    if data.size != nvar * npts:
        raise SimError(f"{path}: short data")
    data = data.reshape(npts, nvar)
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def read_table(path):
    """wrdata text (pairs of columns: scale, value) as an array of rows."""
    if not os.path.exists(path):
        raise SimError(f"{path} was not written")
    a = np.loadtxt(path, ndmin=2)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise SimError(f"{path}: empty or not finite")
    return a

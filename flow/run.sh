#!/usr/bin/env bash
# rt_trim (rtl/rt_trim.sv) through OpenROAD-flow-scripts on sky130_fd_sc_hd, then its own checks
# of the routed design. The command bench "flow" of signoff/sram.toml (make flow):
#     signoff sim signoff/sram.toml flow --out build/flow-run
# or alone, from the project's root: bash flow/run.sh
#
# Steps (every tool's log in the work folder):
#   1. ORFS (config flow/config.mk, constraints flow/rt_trim.sdc): synthesis to the final GDS,
#      two corners (slow, fast) in placement, the clock tree, repair and routing.
#   2. The detailed router's final DRC count and antenna count (ORFS's route metrics, checked
#      against the router's own log line).
#   3. KLayout DRC of the final GDS with the kit's own deck (sky130A_mr.drc: front and back end
#      and grid rules), one thread.
#   4. OpenSTA on the routed design, one corner loaded at a time (flow/sta.tcl): slow and fast,
#      and, for information, the slow process hot (ss_100C_1v60; the specification's range
#      reaches 105 C) which the flow itself does not repair for.
# Prints its figures as 'name = number' (signoff judges them as flow.NAME) and exits non-zero
# when a step fails or a report it reads is missing or unparsed.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT="$PWD"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
for tool in make yosys openroad klayout python3 /usr/bin/time; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS at \$FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }
LIBDIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
DECK="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
for f in "$LIBDIR/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
         "$LIBDIR/sky130_fd_sc_hd__ss_100C_1v60.lib" "$DECK" /opt/signoff/sdc.tcl; do
    [ -f "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done

# the work folder: signoff's run folder, else build/flow (never committed); emptied each run
WORK="$(realpath -m "${SIGNOFF_DIR:-$ROOT/build/flow}/orfs")"
rm -rf "$WORK"
mkdir -p "$WORK"
RES="$WORK/results/sky130hd/rt_trim/base"
LOGS="$WORK/logs/sky130hd/rt_trim/base"
TIMES="$WORK/times.txt"   # one 'wall user sys' line (s) for each tool run

# run a command under /usr/bin/time, its output to a log; a failure stops the flow
timed() {
    local log="$1"; shift
    if ! /usr/bin/time -a -o "$TIMES" -f "%e %U %S" "$@" >"$log" 2>&1; then
        echo "flow: failed: $* (log $log)" >&2
        tail -n 30 "$log" >&2
        exit 1
    fi
}

# 1. ORFS. RT_ROOT tells flow/config.mk where the sources are; two cores at most.
echo "flow: ORFS in $WORK"
timed "$WORK/orfs.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" RT_ROOT="$ROOT" NUM_CORES=2 finish
for f in 6_final.odb 6_final.gds; do
    [ -s "$RES/$f" ] || { echo "flow: ORFS wrote no $RES/$f" >&2; exit 1; }
done

# 2. The detailed router's final DRC and antenna counts: its metrics file, and the last count
#    in its log, which must agree.
python3 - "$LOGS/5_2_route.json" "$LOGS/5_2_route.log" >"$WORK/route_figures.txt" <<'EOF'
import json, re, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
nets = metrics["detailedroute__antenna__violating__nets"]
pins = metrics["detailedroute__antenna__violating__pins"]
counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", open(sys.argv[2]).read())
if not counts:
    sys.exit("flow: no 'Number of violations' line in the router's log")
if int(counts[-1]) != drc:
    sys.exit(f"flow: the router's log says {counts[-1]} violations, its metrics {drc}")
print(f"drc_violations = {int(drc)}")
print(f"antenna_violating_nets = {int(nets)}")
print(f"antenna_violating_pins = {int(pins)}")
EOF

# 3. KLayout DRC of the final GDS, the kit's deck, one thread
timed "$WORK/klayout_drc.log" klayout -b -rd input="$RES/6_final.gds" -rd top_cell=rt_trim \
    -rd report="$WORK/klayout_drc.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 -r "$DECK"
python3 - "$WORK/klayout_drc.lyrdb" >"$WORK/klayout_figures.txt" <<'EOF'
import sys
import xml.etree.ElementTree as ET
from collections import Counter
root = ET.parse(sys.argv[1]).getroot()
if root.tag != "report-database" or root.find("categories") is None:
    sys.exit("flow: the KLayout report has no categories: not a finished run")
items = Counter(item.findtext("category") for item in root.iter("item"))
for category, n in sorted(items.items()):
    print(f"klayout DRC: {n} x {category}", file=sys.stderr)
print(f"klayout_drc_violations = {sum(items.values())}")
EOF

# 4. OpenSTA, one corner a session: corner name, Liberty, factor on extracted R and C
sta_corner() {
    local name="$1" lib="$2" rc="$3"
    RT_ODB="$RES/6_final.odb" RT_LIB="$LIBDIR/$lib" RT_RC="$rc" \
    RT_RULES="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" RT_SDC="$ROOT/flow/rt_trim.sdc" \
    RT_OUT="$WORK/sta_$name" \
        timed "$WORK/sta_$name.log" openroad -no_init -no_splash -exit -threads 2 "$ROOT/flow/sta.tcl"
    python3 - "$WORK/sta_$name.log" "$name" >"$WORK/sta_$name.txt" <<'EOF'
import re, sys
text = open(sys.argv[1]).read()
corner = sys.argv[2]
want = ["setup_slack_ns", "hold_slack_ns", "unconstrained_endpoints", "max_slew_violations",
        "max_cap_violations", "max_fanout_violations", "clock_latency_ns",
        "cells", "logic_cells", "registers"]
found = dict(re.findall(r"^RT (\w+) (-?[0-9.]+(?:e-?\d+)?)$", text, re.M))
missing = [w for w in want if w not in found]
if missing:
    sys.exit(f"flow: the {corner} timing printed no {', '.join(missing)}")
for w in want:
    value = found[w]
    if w in ("cells", "logic_cells", "registers"):
        if corner == "slow":
            print(f"{w} = {value}")
    elif w.endswith("_ns"):
        print(f"{w[:-3]}_{corner}_ns = {value}")
    else:
        print(f"{w}_{corner} = {value}")
EOF
}
sta_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib 1.11
sta_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib 0.89
sta_corner hot  sky130_fd_sc_hd__ss_100C_1v60.lib 1.11

# the figures, then the time of every tool run together
cat "$WORK/route_figures.txt" "$WORK/klayout_figures.txt" \
    "$WORK/sta_slow.txt" "$WORK/sta_fast.txt" "$WORK/sta_hot.txt"
awk '{w += $1; c += $2 + $3} END {printf "flow_wall_s = %.1f\nflow_cpu_s = %.1f\n", w, c}' "$TIMES"

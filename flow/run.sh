#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

export HAWCOL_ROOT=$root
export TMPDIR=/tmp
export NUM_CORES=2

# a fresh run, so no report of an earlier one can be read
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1; then
    tail -40 flow.log >&2
    echo "flow failed; see $work/flow.log" >&2
    exit 1
fi

# figures from the flow's own reports after routing, slacks the worst of both corners
python3 - "$work" <<'PY'
import json, pathlib, re, sys

base = pathlib.Path(sys.argv[1])
logs = base / "logs/sky130hd/hawcol_ctrl/base"
reports = base / "reports/sky130hd/hawcol_ctrl/base"

def number(value, what):
    if not isinstance(value, (int, float)) or value != value:
        sys.exit(f"no number for {what}")
    return value

final = json.loads((logs / "6_report.json").read_text())
route = json.loads((logs / "5_2_route.json").read_text())
liberty = re.findall(r"read_liberty -corner (\w+)", (logs / "6_report.log").read_text())
if sorted(set(liberty)) != ["fast", "slow"]:
    sys.exit(f"final timing read corners {liberty}, not slow and fast")

setup = number(final.get("finish__timing__setup__ws"), "setup slack")
hold = number(final.get("finish__timing__hold__ws"), "hold slack")
drc = number(route.get("detailedroute__route__drc_errors"), "routing violations")
drc = max(drc, (reports / "5_route_drc.rpt").read_text().count("violation type"))
unrouted = re.search(r"^unrouted_nets (\d+)$", (reports / "5_route_unrouted.rpt").read_text(), re.M)
if not unrouted:
    sys.exit("no unrouted net count")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {drc + int(unrouted[1])}")
PY

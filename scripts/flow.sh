#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
config=$root/flow/hit_logic/config.mk

# abc can hang under a long TMPDIR
export TMPDIR=/tmp
export TAYPIX_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

# RUN
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
reports=$work/reports/sky130hd/hit_logic/base
logs=$work/logs/sky130hd/hit_logic/base
python3 - "$reports" "$logs" <<'PYTHON'
import json
import re
import sys
from pathlib import Path

reports, logs = Path(sys.argv[1]), Path(sys.argv[2])
figures = {}

route = json.loads((logs / "5_2_route.json").read_text())
figures["route_violations"] = route.get("detailedroute__route__drc_errors")

# The last check after detailed routing, which follows the antenna repair, wins.
figures["antenna_violations"] = route.get("detailedroute__antenna__violating__nets")

slack = (reports / "6_corner_slack.rpt").read_text()
for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
    match = re.search(rf"^{name} = (-?[0-9.]+)$", slack, re.MULTILINE)
    figures[name] = float(match.group(1)) if match else None

missing = [name for name, value in figures.items() if value is None]
for name, value in figures.items():
    if value is not None:
        print(f"{name} = {value}")
if missing:
    sys.exit(f"missing from the flow's reports: {', '.join(missing)}")
PYTHON

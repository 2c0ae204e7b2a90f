#!/usr/bin/env bash
# Ardenz control logic through the OpenROAD flow

set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/ardenz_control/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2/lib"
mkdir -p "$work"

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# Run the stock flow from a clean folder
echo "running the flow in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow failed" >&2
  exit 1
fi
test -s "$results/6_final.odb" || { echo "the flow wrote no 6_final.odb" >&2; exit 1; }

# Time the final layout one corner at a time
for corner in slow fast; do
  echo "timing the final layout at the $corner corner"
  case $corner in
    slow) lib="$platform/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$platform/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  FLOW_RESULTS="$results" FLOW_LIB="$lib" \
    openroad -no_init -no_splash -exit "$root/flow/final.tcl" > "$work/final_$corner.log" 2>&1 || {
      tail -n 20 "$work/final_$corner.log"; echo "the $corner timing run failed" >&2; exit 1; }
  sed -nE "s/^(setup|hold)_slack_ns = (.*)/  $corner corner \1 slack \2 ns/p" "$work/final_$corner.log"
done

# Report the worst slack and the violations left by the flow
python3 - "$work" <<'PY'
import json, re, sys
from pathlib import Path
work = Path(sys.argv[1])
figures = {}
for corner in ("slow", "fast"):
    for line in (work / f"final_{corner}.log").read_text().splitlines():
        match = re.fullmatch(r"(setup_slack_ns|hold_slack_ns|antenna_violations) = (\S+)", line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
for name in ("setup_slack_ns", "hold_slack_ns"):
    if len(figures.get(name, [])) != 2:
        sys.exit(f"{name} was not measured at both corners")
    print(f"{name} = {min(figures[name]):.3f}")
route_log = work / "logs/ihp-sg13g2/ardenz_control/base/5_2_route.json"
route = json.loads(route_log.read_text()) if route_log.exists() else {}
if "detailedroute__route__drc_errors" not in route or "antenna_violations" not in figures:
    sys.exit("the routing DRC count or the antenna check is missing")
drc_count = int(route["detailedroute__route__drc_errors"])
antenna_count = int(figures["antenna_violations"][0])
print(f"route_drc_violations = {drc_count}")
print(f"antenna_violations = {antenna_count}")
print(f"violations = {drc_count + antenna_count}")
PY

# Report the CPU time of the flow and the timing runs
times > "$work/run.times"
tail -n 1 "$work/run.times" | awk '{
  total = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "cpu_s = %.1f\n", total
}'

#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Fresh run folder
rm -rf "$work"
mkdir -p "$work/timing"

# Stock flow
# A parent make's job server must not reach the flow's own make, whose steps run in order.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    synth floorplan place cts route > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, see build/flow/flow.log"; }
[ -s "$results/5_route.odb" ] || fail "no routed database"

# Timing, one corner loaded at a time
declare -A libs=(
    [slow]=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    TIMING_CORNER=$corner TIMING_DIR=$work/timing TIMING_LIB=${libs[$corner]} \
    TIMING_ODB=$results/5_route.odb TIMING_SDC=$root/flow/constraint.sdc \
    RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
        openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" \
        > "$work/timing/$corner.log" 2>&1 \
        || { tail -n 30 "$work/timing/$corner.log" >&2; fail "timing at $corner failed"; }
done

# Figures
python3 - "$work/timing" "$logs/5_2_route.json" <<'EOF' || fail "figures could not be read"
import json
import math
import sys

timing_dir, route_metrics = sys.argv[1:]


def number(text, name):
    value = float(text)
    # OpenSTA gives a huge slack when no path is constrained
    if not math.isfinite(value) or abs(value) > 1e6:
        sys.exit(f"{name} = {text} is not a slack")
    return value


figures = {"setup_slack_ns": [], "hold_slack_ns": [], "antenna_violations": []}
for corner in ("slow", "fast"):
    with open(f"{timing_dir}/{corner}.txt") as file:
        found = dict(line.split() for line in file if line.strip())
    for name in figures:
        if name not in found:
            sys.exit(f"{name} missing at {corner}")
        figures[name].append(number(found[name], name))

with open(route_metrics) as file:
    drc = json.load(file)["detailedroute__route__drc_errors"]
if not isinstance(drc, int) or drc < 0:
    sys.exit(f"detailed-routing violations = {drc} is not a count")

antennas = max(figures["antenna_violations"])
print(f"setup_slack_ns = {min(figures['setup_slack_ns']):.3f}")
print(f"hold_slack_ns = {min(figures['hold_slack_ns']):.3f}")
print(f"route_violations = {drc + int(antennas)}")
EOF

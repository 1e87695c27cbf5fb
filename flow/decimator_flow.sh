#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$(realpath "$SIGNOFF_DIR")/flow
else
    work=$root/build/decimator_flow
fi
threads=${DECIMATOR_FLOW_THREADS:-2}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=sky130hd
results=$work/results/$platform/decimator/base
logs=$work/logs/$platform/decimator/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# STOCK FLOW
# Every run starts from an empty folder, so no stage is reused from an older RTL.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
        finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the OpenROAD flow failed; see $work/flow.log" >&2
    exit 1
fi

# ROUTING VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
)
[[ $violations =~ ^[0-9]+$ ]] || { echo "unreadable violation count: $violations" >&2; exit 1; }
echo "drc_violations = $violations"

# SLACK
# One corner is loaded at a time, slow with maximum and fast with minimum interconnect.
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib; extraction=$rules.max.calibre ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib; extraction=$rules.min.calibre ;;
    esac
    DECIMATOR_ODB=$results/6_final.odb DECIMATOR_LIB=$lib DECIMATOR_RULES=$extraction \
        DECIMATOR_SDC=$root/flow/constraint.sdc DECIMATOR_SPEF=$work/$corner.spef CORNER_NAME=$corner \
        openroad -exit -no_init -threads 1 "$root/flow/report_slack.tcl" >"$work/sta_$corner.log" 2>&1 || {
            tail -n 20 "$work/sta_$corner.log" >&2
            echo "timing at the $corner corner failed; see $work/sta_$corner.log" >&2
            exit 1
        }
    for check in setup hold; do
        line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/sta_$corner.log") || {
            echo "no $check slack at the $corner corner; see $work/sta_$corner.log" >&2
            exit 1
        }
        echo "$line"
    done
done

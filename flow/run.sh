#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
logs=$work/logs/sky130hd/ophfsk_logic/base
results=$work/results/sky130hd/ophfsk_logic/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -n ${PDK_ROOT:-} ]] || fail "FLOW_HOME and PDK_ROOT must be set"

# start clean
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# repair after the tree, against the SDC read again
cat > "$work/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
TCL

# stock flow
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" POST_CTS_TCL="$work/post_cts.tcl" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# router violations
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"

# one liberty corner at a time
declare -A slack
for corner in slow fast; do
    libraries=$(grep -oP "^read_liberty -corner $corner \K\S+" "$logs/6_report.log" | tr '\n' ' ')
    [[ -n $libraries ]] || fail "no $corner liberty in $logs/6_report.log"
    for file in 6_final.v 6_final.sdc 6_final.spef; do
        [[ -s $results/$file ]] || fail "$results/$file is missing"
    done
    cat > "$work/sta_$corner.tcl" <<TCL
foreach library {$libraries} { read_liberty \$library }
read_verilog $results/6_final.v
link_design ophfsk_logic
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
with_output_to_variable text { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split \$text \n] {
    if {![regexp {^ (\S+)\$} \$line -> name]} continue
    # dummy loads from the tree builder drive no net
    set pin [get_pins -quiet \$name]
    if {\$pin ne "" && [\$pin net] eq "NULL"} continue
    incr unannotated
}
puts "unannotated drivers: \$unannotated"
check_setup -verbose
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
TCL
    sta -no_init -no_splash -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "sta stopped at the $corner corner, see $work/sta_$corner.log"
    grep -q "^unannotated drivers: 0$" "$work/sta_$corner.log" \
        || fail "nets without parasitics at the $corner corner, see $work/sta_$corner.log"
    ! grep -qE "Warning|Error" "$work/sta_$corner.log" \
        || fail "sta warned at the $corner corner, see $work/sta_$corner.log"
    for check in setup hold; do
        line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/sta_$corner.log") \
            || fail "no $check slack at the $corner corner, see $work/sta_$corner.log"
        value=${line##* }
        awk -v slack="$value" 'BEGIN { exit !(slack > -1e6 && slack < 1e6) }' \
            || fail "$check slack at the $corner corner is $value, so nothing was timed"
        slack[$check,$corner]=$value
    done
done

# The flow's own report times both corners in one session and gives only the
# worst slack. The runs above must agree with it before they are printed.
for check in setup hold; do
    python3 -c '
import json, sys
flow = json.load(open(sys.argv[1]))["finish__timing__%s__ws" % sys.argv[2]]
own = min(float(sys.argv[3]), float(sys.argv[4]))
sys.exit(abs(flow - own) > 0.025)
' "$logs/6_report.json" "$check" "${slack[$check,slow]}" "${slack[$check,fast]}" \
        || fail "worst $check slack differs from the flow's own in $logs/6_report.json"
done

echo "route_violations = $violations"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${slack[setup,$corner]}"
    echo "hold_slack_${corner}_ns = ${slack[hold,$corner]}"
done

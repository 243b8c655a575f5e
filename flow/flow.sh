#!/bin/sh
# Controller through the stock flow

set -eu
root=$(pwd)
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" SLIPH_ROOT="$root" "$@"
}

# Make the run folder
mkdir -p build/flow
run=$(mktemp -d "$root/build/flow/run.XXXXXX")
echo "flow: run folder ${run#$root/}"

# Build the mapped netlist that the benches simulate
make -s ctrl > "$run/ctrl.log" 2>&1 || { tail -5 "$run/ctrl.log"; exit 1; }

# Run the stock flow from floorplan to GDS
echo "flow: stock flow, log in ${run#$root/}/flow.log"
orfs finish > "$run/flow.log" 2>&1 || { echo "flow: the stock flow failed"; tail -5 "$run/flow.log"; exit 1; }
results="$run/results/sky130hd/sliph_ctrl/base"

# Count the detailed router's violations
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$run/logs/sky130hd/sliph_ctrl/base/5_2_route.json")
test -n "$violations" || { echo "flow: no routing violation count in 5_2_route.json"; exit 1; }

# Time each corner in sessions of its own, with one Liberty file loaded
for corner in slow fast; do
    lib=$(orfs -s print-$(echo $corner | tr a-z A-Z)_LIB_FILES | sed 's/^[A-Z_]*: //')
    for pass in paths pulse_width; do
        echo "flow: $corner corner, $pass"
        FLOW_RESULTS="$results" FLOW_LIB="$lib" FLOW_PASS=$pass FLOW_REPORT="$run/${corner}_$pass.rpt" \
            SLIPH_SDC="$root/flow/sliph_ctrl.sdc" \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner.tcl" > "$run/${corner}_$pass.log" 2>&1 \
            || { echo "flow: the $corner $pass session failed"; tail -5 "$run/${corner}_$pass.log"; exit 1; }
    done
done

# Print the figures
value() {
    found=$(sed -n "s/^$1 //p" "$2" | tail -1)
    test -n "$found" || { echo "flow: no $1 in ${2#$root/}" >&2; exit 1; }
    echo "$found"
}
least() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}
echo "route_violations = $violations"
derate=100
for corner in slow fast; do
    paths="$run/${corner}_paths.log"
    slack=$(least "$(value setup_slack_ns "$paths")" "$(value hold_slack_ns "$paths")")
    derate=$(least "$derate" "$(least "$(value derate_late_pct "$paths")" "$(value derate_early_pct "$paths")")")
    width=$(value pulse_width_slack_ns "$run/${corner}_pulse_width.log")
    echo "worst_slack_${corner}_ns = $slack"
    echo "pulse_width_slack_${corner}_ns = $width"
    if [ "$(least "$width" 0)" != 0 ]; then
        echo "flow: pulse width violated at the $corner corner, see ${run#$root/}/${corner}_pulse_width.rpt"
        exit 1
    fi
done
echo "derate_pct = $derate"

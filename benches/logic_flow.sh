#!/usr/bin/env bash
# Calibration logic through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# Check the tools
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "logic_flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "logic_flow: FLOW_HOME does not hold the flow" >&2; exit 1; }

# Copy the design beside its run
build=$root/build/logic_flow
design=$build/design
rm -rf "$build"
mkdir -p "$design"
cp logic/calibration.sv logic/flow/config.mk logic/flow/constraint.sdc "$design"/

# Run the flow
# The flow's own lvs target fails as installed, so it is not run.
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$build"
      LOGIC_FLOW_DESIGN="$design" NUM_CORES=2)
echo "logic_flow: running the flow in $build"
if ! "${flow[@]}" finish > "$build/flow.log" 2>&1; then
    tail -n 40 "$build/flow.log" >&2
    echo "logic_flow: the flow failed" >&2
    exit 1
fi

# Check the layout with the kit's DRC deck
# Density rules are left out, because they judge a whole die after its fill
# and a block of this size cannot meet them alone. Their count is printed.
results=$build/results/ihp-sg13g2/calibration/base
reports=$build/reports/ihp-sg13g2/calibration/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
run_drc() {
    klayout -zz -rd in_gds="$results/6_final.gds" \
        -rd report_file="$1" -rd densityRules="$2" \
        -r "$platform/drc/sg13g2_minimal.lydrc" >> "$build/drc.log" 2>&1
}
echo "logic_flow: running KLayout DRC"
if ! run_drc "$reports/drc.lyrdb" false || ! run_drc "$reports/drc_density.lyrdb" true; then
    tail -n 40 "$build/drc.log" >&2
    echo "logic_flow: DRC failed" >&2
    exit 1
fi
echo "# density markers, not counted: $(grep -c "<item>" "$reports/drc_density.lyrdb" || true)"

# Time both corners and count violations
echo "logic_flow: timing the routed design"
RESULTS_DIR=$results REPORTS_DIR=$reports DESIGN_SDC=$design/constraint.sdc \
DRC_REPORT=$reports/drc.lyrdb \
SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -no_splash -exit logic/flow/report.tcl 2>&1 | tee "$build/report.log"
grep -q "^violations = [0-9]" "$build/report.log" || { echo "logic_flow: no figures" >&2; exit 1; }

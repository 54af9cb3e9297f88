#!/usr/bin/env bash
# Counter place and route
set -euo pipefail

say() { echo "flow: $*" >&2; }
fail() { echo "flow: error: $*" >&2; exit 1; }

root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the project's root (no flow/config.mk here)"

# Check the tools and the kit
for tool in make yosys openroad sta python3 timeout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
libs=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=(
    [slow]=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    [ -f "${liberty[$corner]}" ] || fail "no $corner Liberty at ${liberty[$corner]}"
done

# Start a clean work tree
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs" "$work/sta"
mkdir -p "$orfs/hooks" "$work/sta"

# Write the flow's hooks
# The platform's tracks miss the 0.48 by 0.42 grid of the cells' pins.
cat > "$orfs/hooks/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
cat > "$orfs/hooks/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF
# The stock repair after the tree is skipped. This one reads the SDC again with
# the tree built, so clocks are propagated when both corners are repaired.
cat > "$orfs/hooks/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# Run the flow
say "running OpenROAD-flow-scripts in $orfs (log make.log)"
if ! timeout 1800 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$orfs" FLOW_VARIANT=base NUM_CORES=2 finish > "$orfs/make.log" 2>&1; then
    tail -n 30 "$orfs/make.log" >&2
    fail "the flow stopped, see $orfs/make.log"
fi
results=$orfs/results/ihp-sg13g2/vco_counter/base
logs=$orfs/logs/ihp-sg13g2/vco_counter/base
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# Time each corner in its own session
for corner in slow fast; do
    say "timing the $corner corner"
    cat > "$work/sta/$corner.tcl" <<EOF
if {[catch {
    read_liberty {${liberty[$corner]}}
    read_verilog {$results/6_final.v}
    link_design vco_counter
    read_spef {$results/6_final.spef}
    set ::clock_tree_built 1
    read_sdc {$root/flow/vco_counter.sdc}
    set_propagated_clock [all_clocks]
    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -late -cell_delay 1.05
    set_timing_derate -early -net_delay 0.95
    set_timing_derate -late -net_delay 1.05
    check_setup -verbose
    report_parasitic_annotation
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
} message]} {
    puts "Error: \$message"
    exit 1
}
exit 0
EOF
    timeout 600 sta -no_splash -exit "$work/sta/$corner.tcl" > "$work/sta/$corner.log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, see $work/sta/$corner.log"
done

# Print the figures
say "reading the reports"
python3 "$root/tools/flow_report.py" \
    --sta slow="$work/sta/slow.log" --sta fast="$work/sta/fast.log" \
    --route-log "$logs/5_2_route.log" --route-metrics "$logs/5_2_route.json"

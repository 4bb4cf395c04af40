# Calibration logic sign-off figures

# Load the routed design at both corners
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(DESIGN_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Count markers in a report, failing when it is missing
proc count_markers {path pattern} {
    if {![file exists $path]} {
        puts stderr "logic_flow: $path is missing"
        exit 1
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [regexp -all -- $pattern $text]
}

# Count routing, antenna and layout violations
set route_markers [count_markers $::env(REPORTS_DIR)/5_route_drc.rpt {violation type:}]
set antenna_markers [check_antennas]
set layout_markers [count_markers $::env(DRC_REPORT) {<item>}]
if {![string is integer -strict $antenna_markers]} {
    puts stderr "logic_flow: check_antennas gave no count"
    exit 1
}
puts "# detailed route markers $route_markers, antenna violations $antenna_markers, KLayout markers $layout_markers"

# Take the worst slack of each corner
# A design with no timed path gives an infinite slack, which must not pass.
proc slack_ns {corner kind} {
    set slack [sta::worst_slack -corner $corner $kind]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "logic_flow: no $kind path at the $corner corner"
        exit 1
    }
    return $slack
}

set figures [dict create \
    slow_setup_ns [slack_ns slow -max] \
    slow_hold_ns  [slack_ns slow -min] \
    fast_setup_ns [slack_ns fast -max] \
    fast_hold_ns  [slack_ns fast -min]]

# Report unconstrained endpoints
check_setup -unconstrained_endpoints

# Print the figures
puts "violations = [expr {$route_markers + $antenna_markers + $layout_markers}]"
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}

set results $::env(FLOW_RESULTS)

# DESIGN
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
# An unconstrained design gives an infinite worst slack, which must not pass.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
    if { ![string is double -strict $slack] || abs($slack) > 1e20 } {
        error "no constrained path was timed (worst slack $slack)"
    }
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap} > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} >> $::env(FLOW_REPORT)

# ROUTING MARKERS
# The detailed router leaves its violations as markers under DRC. A layout without that
# category never went through the router.
set markers [[ord::get_db_block] findMarkerCategory DRC]
if { $markers == "NULL" } {
    error "6_final.odb has no DRC markers from the detailed router"
}

set figures [open $::env(FLOW_FIGURES) w]
puts $figures "setup $setup"
puts $figures "hold $hold"
puts $figures "route [$markers getMarkerCount]"
close $figures

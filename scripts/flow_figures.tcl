# ==============================================================================
# flow_figures.tcl -- violations and slack of the routed sequencer
# ==============================================================================

proc fail {message} {
    puts stderr "flow_figures.tcl: $message"
    exit 1
}

proc need {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    return $path
}

foreach name {FIGURES_RESULTS FIGURES_REPORTS FIGURES_CORNER FIGURES_LIBERTY} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set results $::env(FIGURES_RESULTS)
set reports $::env(FIGURES_REPORTS)
set corner  $::env(FIGURES_CORNER)

# ------------------------------------------------------------------------------
# Final database at one corner
# ------------------------------------------------------------------------------
# One corner is loaded in each session. With the slow corner read first, the
# fast corner's net loads came out 8% low and its hold slack 10 ps apart.
if {[catch {
    read_db [need $results/6_final.odb]
    define_corners $corner
    foreach library $::env(FIGURES_LIBERTY) {
        read_liberty -corner $corner [need $library]
    }
    read_sdc [need $results/6_final.sdc]
    read_spef [need $results/6_final.spef]
} message]} {
    fail $message
}

# Applied again here, so that every figure carries the 5% derate whatever the
# written SDC kept.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
set_propagated_clock [all_clocks]

if {![llength [all_clocks]]} {
    fail "the final SDC defines no clock"
}

# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------
set block  [ord::get_db_block]
set marker [$block findMarkerCategory DRC]
if {$marker eq "NULL" || $marker eq ""} {
    fail "the final database holds no detailed-route DRC markers"
}
set database_drc [$marker getMarkerCount]

set handle [open [need $reports/5_route_drc.rpt] r]
set report_drc [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle

# The two counts come from the same router run. The larger one is kept in case
# either was written short.
set drc [expr {max($database_drc, $report_drc)}]

if {[catch {check_antennas} antenna] || ![string is integer -strict $antenna]} {
    fail "check_antennas gave no count: $antenna"
}

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
set setup [sta::worst_slack -corner $corner -max]
set hold  [sta::worst_slack -corner $corner -min]

# OpenSTA gives an unconstrained check a slack of about 1e30.
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "no $name check was timed at $corner ($value)"
    }
}

puts stderr "flow_figures.tcl: $corner drc $database_drc in the database, $report_drc in the report, antenna $antenna"
puts "corner = $corner"
puts "violations = [expr {$drc + $antenna}]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
exit 0

#!/usr/bin/env tclsh
# ==============================================================================
# flow_figures.tcl -- known answers for the flow figure reader
# ==============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set source  $root/build/flow
set cases   $root/build/flow_test
set flow    $root/scripts/flow.tcl
set reader  $root/scripts/flow_figures.tcl
set tail    results/sky130hd/sequencer/base
set report  reports/sky130hd/sequencer/base
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slow    $library/sky130_fd_sc_hd__ss_100C_1v60.lib
set fast    $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
set misses  {}
set passes  0

proc check {name passed {detail ""}} {
    global misses passes
    if {$passed} {
        incr passes
        puts "pass  $name $detail"
    } else {
        puts "FAIL  $name $detail"
        lappend misses $name
    }
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Figures of a flow folder as a dict, or the error text with ok 0.
proc figures {work} {
    global flow
    if {[catch {exec tclsh $flow -work $work -no_run 2>@1} output]} {
        return [list ok 0 text $output]
    }
    set result [list ok 1 text $output]
    foreach {whole name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# A case folder holding the final files of the reference run.
proc make_case {name} {
    global source cases tail report
    set work $cases/$name
    file delete -force $work
    file mkdir $work/$tail $work/$report
    foreach file {6_final.odb 6_final.sdc 6_final.spef} {
        file copy $source/$tail/$file $work/$tail/$file
    }
    file copy $source/$report/5_route_drc.rpt $work/$report/5_route_drc.rpt
    return $work
}

# The figures of a case on one line.
proc summary {case} {
    if {![dict get $case ok]} {
        return [reason [dict get $case text]]
    }
    set line {}
    foreach name {violations setup_slack_ns hold_slack_ns} {
        if {[dict exists $case $name]} {
            lappend line "$name [dict get $case $name]"
        }
    }
    return [join $line ", "]
}

# The last message of either script, which names why a case failed.
proc reason {text} {
    set lines [regexp -all -inline -line {^flow(?:_figures)?\.tcl: .*$} $text]
    return [lindex $lines end]
}

proc near {a b {tolerance 0.0011}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

if {![file isfile $source/$tail/6_final.odb]} {
    puts stderr "flow_figures.tcl: no finished run in $source, run scripts/flow.tcl first"
    exit 1
}
file delete -force $cases
file mkdir $cases

# ------------------------------------------------------------------------------
# Reference run
# ------------------------------------------------------------------------------
set base [figures [make_case base]]
check base_read [dict get $base ok] [summary $base]
if {![dict get $base ok]} {
    exit 1
}
set setup      [dict get $base setup_slack_ns]
set hold       [dict get $base hold_slack_ns]
set violations [dict get $base violations]

# ------------------------------------------------------------------------------
# Against report_worst_slack, one corner a session
# ------------------------------------------------------------------------------
# Setup is worst at the first corner and hold at the second, so the pick of
# the worst is tried in both orders.
set reference {}
foreach {corner liberty} [list slow $slow fast $fast] {
    set script $cases/worst_$corner.tcl
    write_text $script [subst -nocommands {
read_db $cases/base/$tail/6_final.odb
define_corners $corner
read_liberty -corner $corner $liberty
read_sdc $cases/base/$tail/6_final.sdc
read_spef $cases/base/$tail/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
}]
    set output [exec openroad -no_init -exit $script 2>@1]
    regexp -line {^worst slack max (\S+)} $output -> corner_setup
    regexp -line {^worst slack min (\S+)} $output -> corner_hold
    dict set reference $corner [list $corner_setup $corner_hold]
    puts "      $corner setup $corner_setup hold $corner_hold"
}
lassign [dict get $reference slow] slow_setup slow_hold
lassign [dict get $reference fast] fast_setup fast_hold
set worst_setup [expr {min($slow_setup, $fast_setup)}]
set worst_hold  [expr {min($slow_hold, $fast_hold)}]
check worst_setup [near $setup $worst_setup 0.0006] "$setup against $worst_setup"
check worst_hold  [near $hold $worst_hold 0.0006] "$hold against $worst_hold"
check both_orders [expr {$slow_setup < $fast_setup && $fast_hold < $slow_hold}] \
    "setup worst at slow, hold worst at fast"

# ------------------------------------------------------------------------------
# Known shifts of the constraints
# ------------------------------------------------------------------------------
# 10 ns more period adds 10 ns to every setup and recovery check.
set work [make_case period]
set sdc  $work/$tail/6_final.sdc
write_text $sdc [string map {{-period 50.0000} {-period 60.0000}} [read_text $sdc]]
set case [figures $work]
check period_setup [expr {[dict get $case ok] && [near [dict get $case setup_slack_ns] [expr {$setup + 10}]]}] \
    [summary $case]
check period_hold [expr {[dict get $case ok] && [dict get $case hold_slack_ns] == $hold}]

# 0.3 ns more hold uncertainty takes 0.3 ns from every hold and removal check.
set work [make_case uncertainty]
set sdc  $work/$tail/6_final.sdc
write_text $sdc [string map {{-hold 0.0500} {-hold 0.3500}} [read_text $sdc]]
set case [figures $work]
check uncertainty_hold [expr {[dict get $case ok] && [near [dict get $case hold_slack_ns] [expr {$hold - 0.3}]]}] \
    [summary $case]
check uncertainty_setup [expr {[dict get $case ok] && [dict get $case setup_slack_ns] == $setup}]

# ------------------------------------------------------------------------------
# Planted routing markers
# ------------------------------------------------------------------------------
# Three markers, two of them in a subcategory, written to the database and to
# the router's report in its own format.
set work   [make_case markers]
set script $cases/markers.tcl
write_text $script [subst -nocommands {
read_db $work/$tail/6_final.odb
set block [ord::get_db_block]
set drc   [\$block findMarkerCategory DRC]
set short [odb::dbMarkerCategory_createOrGet \$drc Short]
foreach category [list \$drc \$short \$short] {
    set marker [odb::dbMarker_create \$category]
    \$marker setTechLayer [[\$block getTech] findLayer met1]
}
\$drc writeTR $work/$report/5_route_drc.rpt
write_db $work/$tail/6_final.odb
}]
exec openroad -no_init -exit $script 2>@1
set case [figures $work]
check markers [expr {[dict get $case ok] && [dict get $case violations] == $violations + 3}] \
    [summary $case]

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
foreach {name file} [list \
        no_drc_report $report/5_route_drc.rpt \
        no_spef       $tail/6_final.spef \
        no_database   $tail/6_final.odb] {
    set work [make_case $name]
    file delete $work/$file
    set case [figures $work]
    check $name [expr {![dict get $case ok]}] [reason [dict get $case text]]
}

set work [make_case no_clock]
set sdc  $work/$tail/6_final.sdc
write_text $sdc [regsub -all -line {^create_clock.*$} [read_text $sdc] {}]
set case [figures $work]
check no_clock [expr {![dict get $case ok]}] [reason [dict get $case text]]

set work [make_case short_spef]
set spef $work/$tail/6_final.spef
write_text $spef [string range [read_text $spef] 0 2000]
set case [figures $work]
check short_spef [expr {![dict get $case ok]}] [reason [dict get $case text]]

puts "$passes passed, [llength $misses] failed"
exit [expr {[llength $misses] > 0}]

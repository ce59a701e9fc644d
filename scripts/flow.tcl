#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl -- sequencer through OpenROAD, with its figures
# ==============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set config $root/flow/config.mk
set reader $root/scripts/flow_figures.tcl
set work   $root/build/flow
set run    1

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------
# -work DIR  flow folder, under build/ (default build/flow)
# -no_run    read the figures of an earlier run in that folder
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -work   { set arguments [lassign $arguments value]; set work [file normalize $value] }
        -no_run { set run 0 }
        default { fail "unknown option $option" }
    }
}
# The folder is emptied before a run, so it must lie under build/.
if {[string first $root/build/ $work/] != 0} {
    fail "$work is not under $root/build"
}

if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
}
set ::env(TMPDIR) /tmp

# Cores, at most 4
set cores 4
if {![catch {exec nproc} count] && $count < $cores} {
    set cores $count
}
set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=$cores]

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
if {$run} {
    file delete -force $work
    file mkdir $work
    set log   $work/flow.log
    set start [clock milliseconds]
    if {[catch {exec {*}$make >& $log} message]} {
        if {![catch {exec tail -n 30 $log} tail]} {
            puts stderr $tail
        }
        fail "the flow failed, see $log"
    }
    puts stderr [format "flow.tcl: flow finished in %.0f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
if {[catch {exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR \
        print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@ stderr} printed]} {
    fail "the flow's settings could not be read: $printed"
}
foreach line [split $printed \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        set setting($name) [string trim $value]
    }
}
foreach name {RESULTS_DIR REPORTS_DIR CORNERS} {
    if {![info exists setting($name)] || $setting($name) eq ""} {
        fail "the flow does not set $name"
    }
}

set ::env(FIGURES_RESULTS) $setting(RESULTS_DIR)
set ::env(FIGURES_REPORTS) $setting(REPORTS_DIR)

# Each corner is read in a session of its own, and the worst is kept.
set figures {}
foreach corner $setting(CORNERS) {
    set name [string toupper $corner]_LIB_FILES
    if {![info exists setting($name)] || $setting($name) eq ""} {
        fail "the flow does not set $name"
    }
    set ::env(FIGURES_CORNER)  $corner
    set ::env(FIGURES_LIBERTY) $setting($name)

    if {[catch {exec openroad -no_init -exit $reader 2>@ stderr} output]} {
        fail "the figures at $corner could not be read: $output"
    }
    foreach line [split $output \n] {
        if {[string match flow_figures.tcl:* $line]} {
            puts stderr $line
        }
    }

    foreach {name pattern} {
        violations     {^violations = (\d+)$}
        setup_slack_ns {^setup_slack_ns = (-?\d+\.\d+)$}
        hold_slack_ns  {^hold_slack_ns = (-?\d+\.\d+)$}
    } {
        set found [regexp -all -inline -line $pattern $output]
        if {[llength $found] != 2} {
            fail "$name at $corner was not read exactly once"
        }
        dict lappend figures $name [lindex $found 1]
    }
}

puts "violations = [tcl::mathfunc::max {*}[dict get $figures violations]]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}[dict get $figures setup_slack_ns]]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}[dict get $figures hold_slack_ns]]]

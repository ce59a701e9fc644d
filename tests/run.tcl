# ==============================================================================
# run.tcl -- tests of the project's measurement scripts
# ==============================================================================
# Usage: tclsh tests/run.tcl. A test named in tests/known_misses fails without
# failing the run, and is listed as a miss.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts wave.tcl]
source [file join $root scripts read_post.tcl]

set tests {}
proc test {name body} {
    lappend ::tests $name $body
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected +- $tolerance"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Runs read_post.tcl as signoff would, returning its figures as a dict.
proc post {bench file {vdd 1.8}} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    if {$vdd ne {}} {
        set env(SIGNOFF_VDD) $vdd
    }
    set status [catch {exec tclsh [file join $root scripts read_post.tcl] $bench $file 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    if {$status} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Waveform procedures
# ------------------------------------------------------------------------------
test step_final_value {
    set data [wave::load [file join $::cases step_tau30.dat]]
    set time [wave::column $data time]
    set out [wave::column $data v(out)]
    set v1 [wave::at $time $out 160e-9]
    set v2 [wave::at $time $out 210e-9]
    set v3 [wave::at $time $out 260e-9]
    near [wave::final $v1 $v2 $v3] 0.5 2e-5
}

test step_settle_time {
    # tau ln(1000) = 207.2 ns to 0.1% of 0.5 V
    set data [wave::load [file join $::cases step_tau30.dat]]
    set time [wave::column $data time]
    set out [wave::column $data v(out)]
    near [expr {[wave::settle $time $out 10e-9 390e-9 0.5 0.5e-3] * 1e9}] 207.2 0.5
}

test step_not_settled {
    set data [wave::load [file join $::cases step_tau30.dat]]
    set time [wave::column $data time]
    set out [wave::column $data v(out)]
    fails {wave::settle $time $out 10e-9 150e-9 0.5 0.5e-3} "*not settled*"
}

test step_rising_edge {
    # half of 0.5 V at 10 ns + tau ln 2
    set data [wave::load [file join $::cases step_tau30.dat]]
    set time [wave::column $data time]
    set out [wave::column $data v(out)]
    set rises [wave::edges $time $out 0.25 rise]
    if {[llength $rises] != 1} {error "found [llength $rises] rising edges"}
    near [expr {[lindex $rises 0] * 1e9}] 30.79 0.05
    if {[llength [wave::edges $time $out 0.25 fall]] != 0} {
        error "a falling edge was found on a rising step"
    }
}

test worst_peak_then_dip {
    set data [wave::load [file join $::cases peak_then_dip.dat]]
    set time [wave::column $data time]
    set x [wave::column $data v(x)]
    near [wave::deviation $time $x 0.9 0 100e-9] 0.5 1e-9
    lassign [wave::extremes $time $x 0 100e-9] low high
    near $low 0.4 1e-9
    near $high 1.2 1e-9
}

test worst_dip_then_peak {
    set data [wave::load [file join $::cases dip_then_peak.dat]]
    set time [wave::column $data time]
    set x [wave::column $data v(x)]
    near [wave::deviation $time $x 0.9 0 100e-9] 0.5 1e-9
    lassign [wave::extremes $time $x 0 100e-9] low high
    near $low 0.6 1e-9
    near $high 1.4 1e-9
}

test missing_file {
    fails {wave::load [file join $::cases no_such_file.dat]} "*missing*"
}

test garbled_number {
    fails {wave::load [file join $::cases garbled_number.dat]} "*not a number*"
}

test short_line {
    fails {wave::load [file join $::cases short_line.dat]} "*fields*"
}

test time_backwards {
    fails {wave::load [file join $::cases backwards.dat]} "*backwards*"
}

test missing_column {
    set data [wave::load [file join $::cases step_tau30.dat]]
    fails {wave::column $data v(nothing)} "*missing*"
}

# ------------------------------------------------------------------------------
# Read bench figures
# ------------------------------------------------------------------------------
test read_g4_known_answer {
    set figures [post read_g4 [file join $::cases read_g4_known.dat]]
    near [dict get $figures gain] 3.98 1e-3
    near [dict get $figures fs_error_pct] 0.704 0.01
    near [dict get $figures settle_ns] 207.2 2.0
    near [dict get $figures step_v] 0.49525 1e-4
    near [dict get $figures col_max_v] 1.2 1e-6
    near [dict get $figures hold_move_mv] 0.0 0.05
}

test read_g4_frozen_tail {
    # held at 300 ns, 0.16% short: the figure must be the true 310.8 ns, not
    # the time to reach the held value
    set figures [post read_g4 [file join $::cases read_g4_frozen.dat]]
    near [dict get $figures settle_ns] 310.8 2.0
    near [dict get $figures held_error_mv] -0.63 0.05
}

test read_g4_without_vdd {
    fails {post read_g4 [file join $::cases read_g4_known.dat] {}} "*SIGNOFF_VDD*"
}

test read_g1_counts_reads {
    fails {post read_g1 [file join $::cases read_g4_known.dat]} "*found 4 reads, expected 3*"
}

test read_g4_missing_file {
    fails {post read_g4 [file join $::cases no_such_file.dat]} "*missing*"
}

test read_g4_garbled_file {
    fails {post read_g4 [file join $::cases garbled_number.dat]} "*not a number*"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
set misses {}
set listed [file join $here known_misses]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne {} && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
foreach {name body} $tests {
    if {[catch {uplevel #0 $body} message]} {
        if {$name in $misses} {
            puts "miss  $name: $message"
            incr missed
        } else {
            puts "FAIL  $name: $message"
            incr failed
        }
    } else {
        puts "pass  $name"
        incr passed
    }
}
if {$missed > 0} {
    puts "$missed listed misses (tests/known_misses)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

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
source [file join $root scripts mismatch.tcl]
source [file join $root scripts plots.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts noise_post.tcl]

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

# A copy of a case with one column dropped, held at zero, inverted about the
# 1.8 V supply, or given as nan in its middle row, in a file of its own that
# is removed when the run ends.
proc edit_case {name column action} {
    global cases
    if {[file pathtype $name] ne "absolute"} {
        set name [file join $cases $name]
    }
    set channel [open $name r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        error "case $name has no column $column"
    }
    set output [file tempfile path]
    ::lappend ::temporary $path
    set middle [expr {[llength $lines] / 2}]
    set number 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {$action eq "drop"} {
            set fields [lreplace $fields $index $index]
        } elseif {$number > 0} {
            switch -- $action {
                zero   {lset fields $index 0.0}
                invert {lset fields $index [expr {1.8 - [lindex $fields $index]}]}
                nan    {if {$number == $middle} {lset fields $index nan}}
                default {error "unknown edit $action"}
            }
        }
        puts $output " [join $fields {  }]"
        incr number
    }
    close $output
    return $path
}
set temporary {}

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
    # gain and read error against the undisturbed columns, whose signal step
    # is 1% larger than the sampled one
    set figures [post read_g4 [file join $::cases read_g4_known.dat]]
    near [dict get $figures gain] [expr {3.98 / 1.01}] 2e-3
    near [dict get $figures gain_sampled] 3.98 1e-3
    near [dict get $figures fs_error_pct] 1.69 0.02
    near [dict get $figures kick_residue_mv] 2.45 0.01
    # +0.3 V then -0.35 V between reads, while holds reach 0.525 V
    near [dict get $figures between_max_v] 0.35 1e-6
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
    # -0.3 V then +0.35 V between reads
    near [dict get $figures between_max_v] 0.35 1e-6
}

test read_g4_without_witness {
    set path [edit_case read_g4_known.dat v(wit_sig) drop]
    fails {post read_g4 [edit_case $path v(wit_ref) drop]} "*undisturbed columns*missing*"
}

test read_g4_one_witness {
    fails {post read_g4 [edit_case read_g4_known.dat v(wit_ref) drop]} "*only one of the undisturbed columns*"
}

test read_g1_without_witness {
    set path [edit_case read_g4_known.dat v(wit_sig) drop]
    fails {post read_g1 [edit_case $path v(wit_ref) drop]} "*undisturbed columns*missing*"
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

test read_g4_between_one_read {
    set data [wave::load [file join $::cases read_g4_known.dat]]
    lassign [read::events $data 0.9] time out reads
    fails {read::between $time $out [lrange $reads 0 0] {}} "*fewer than two reads*"
}

test read_g4_without_valid {
    fails {post read_g4 [edit_case read_g4_known.dat v(valid) drop]} "*v(valid)*missing*"
}

# Each worst-of pick with its worst in the first read on col_ref, then in the
# last read on col_sig: column maximum 1.45 V against 1.30 V on the other
# column, hold move -0.4 mV against +0.15 mV, kick residue +3 mV (ref_high)
# and -2.45 mV (sig_high).
test read_g4_worst_first_on_ref {
    set figures [post read_g4 [file join $::cases read_g4_ref_high.dat]]
    near [dict get $figures col_max_v] 1.45 1e-6
    near [dict get $figures hold_move_mv] 0.4 0.01
    near [dict get $figures kick_residue_mv] 3.0 0.01
}

test read_g4_worst_last_on_sig {
    set figures [post read_g4 [file join $::cases read_g4_sig_high.dat]]
    near [dict get $figures col_max_v] 1.45 1e-6
    near [dict get $figures hold_move_mv] 0.4 0.01
    near [dict get $figures kick_residue_mv] 2.45 0.01
}

test read_g4_column_max_without_ref {
    set data [wave::load [edit_case read_g4_known.dat v(col_ref) drop]]
    fails {read::column_max $data} "*v(col_ref)*missing*"
}

test read_g4_hold_move_picks {
    set reads [list [dict create move -4e-4] [dict create move 1.5e-4] [dict create move 0.0]]
    near [read::hold_move $reads] 4e-4 1e-12
    near [read::hold_move [lreverse $reads]] 4e-4 1e-12
    fails {read::hold_move [list [dict create move nan]]} "*Not a Number*"
}

# ------------------------------------------------------------------------------
# Common-mode figures
# ------------------------------------------------------------------------------
test cm_known_answer {
    # worst -60 mV in the gain-1 hold of 2.0 us, +35 mV in the gain-4 hold
    # of 1.6 us; larger pulses outside the holds
    set figures [post cm [file join $::cases cm_known.dat]]
    near [dict get $figures error_g1_mv] 60.0 0.01
    near [dict get $figures error_g4_mv] 35.0 0.01
    near [dict get $figures hold_g1_us] 2.0 1e-3
    near [dict get $figures hold_g4_us] 1.6 1e-3
}

test cm_mirrored {
    # +60 mV in the gain-1 hold, -35 mV in the gain-4 hold
    set figures [post cm [file join $::cases cm_mirrored.dat]]
    near [dict get $figures error_g1_mv] 60.0 0.01
    near [dict get $figures error_g4_mv] 35.0 0.01
    near [dict get $figures hold_g1_us] 2.0 1e-3
    near [dict get $figures hold_g4_us] 1.6 1e-3
}

test cm_gain_order {
    # gain 4 first, then gain 1; and gain 1 twice
    fails {post cm [edit_case cm_known.dat v(xchan.s_g4) invert]} "*read at 697.5 ns has the wrong gain*"
    fails {post cm [edit_case cm_known.dat v(xchan.s_g4) zero]} "*read at 3697.5 ns has the wrong gain*"
}

test cm_counts_reads {
    fails {post cm [file join $::cases read_g4_known.dat]} "*found 4 reads, expected 2*"
}

test cm_without_signals {
    fails {post cm [edit_case cm_known.dat v(vcm) drop]} "*v(vcm)*missing*"
    fails {post cm [edit_case cm_known.dat v(xchan.s_g4) drop]} "*v(xchan.s_g4)*missing*"
    fails {post cm [edit_case cm_known.dat v(outn) drop]} "*v(outn)*missing*"
}

test cm_garbled_signal {
    fails {post cm [edit_case cm_known.dat v(outp) nan]} "*'nan' is not a number*"
}

test cm_missing_file {
    fails {post cm [file join $::cases no_such_file.dat]} "*missing*"
}

# ------------------------------------------------------------------------------
# Wake figures, against the converged read
# ------------------------------------------------------------------------------
test wake_known_answer {
    set figures [post wake [file join $::cases wake_reads_known.dat]]
    near [dict get $figures reads] 5 0
    near [dict get $figures settle_read] 2 0
    near [dict get $figures settle_ns] 1434.3 1.0
    near [dict get $figures cm_read] 3 0
    near [dict get $figures cm_settle_ns] 2292.0 0.5
    near [dict get $figures step_v] 0.487 1e-3
    near [dict get $figures first_error_mv] -3.0 0.01
    near [dict get $figures first_error_pct] 0.616 0.005
    near [dict get $figures first_input_error_mv] -2.5 0.01
    near [dict get $figures first_cm_error_mv] 79.992 0.01
    near [dict get $figures converged_v] 0.49 1e-5
    near [dict get $figures cm_final_mv] -2.992 0.01
    near [dict get $figures cm_last_change_mv] -0.072 0.01
    near [dict get $figures cmfb_vbtail_mv] -0.8 0.01
    near [dict get $figures cm_at_enable_mv] 77.0 0.01
}

test wake_accurate_before_settled {
    # read 2 of the slow case is held on the converged sample before its own
    # tail has settled; the CM of read 2 is inside, read 3 outside
    set figures [post wake [file join $::cases wake_reads_slow.dat]]
    near [dict get $figures settle_read] 2 0
    near [dict get $figures settle_ns] 1475.9 1.0
    near [dict get $figures cm_read] 4 0
    near [dict get $figures cm_settle_ns] 2992.0 0.5
    near [dict get $figures first_input_error_mv] 2.5 0.01
}

test wake_reads_same_figures {
    set wake [post wake [file join $::cases wake_reads_known.dat]]
    set reads [post wake_reads [file join $::cases wake_reads_known.dat]]
    near [dict get $reads settle_ns] [dict get $wake settle_ns] 1e-6
    near [dict get $reads first_error_pct] [dict get $wake first_error_pct] 1e-9
}

test wake_first_within {
    if {[read::first_within {0 1 1}] != 1} {error "0 1 1"}
    if {[read::first_within {1 0 1}] != 2} {error "1 0 1"}
    if {[read::first_within {1 1 1}] != 0} {error "1 1 1"}
    fails {read::first_within {1 1 0}} "*outside its band*"
}

test wake_cm_not_converged {
    fails {post wake [file join $::cases wake_reads_drifting.dat]} "*0.500 mV between the last two reads, not converged*"
}

test wake_sample_not_converged {
    fails {post wake [file join $::cases wake_reads_wandering.dat]} "*sample moves -0.0970 mV between the last two reads, not converged*"
}

test wake_two_reads {
    fails {post wake [file join $::cases cm_known.dat]} "*found 2 reads, expected at least 3*"
}

test wake_without_pd {
    fails {post wake [edit_case wake_reads_known.dat v(pd) drop]} "*v(pd)*missing*"
}

test wake_without_vcm {
    fails {post wake [edit_case wake_reads_known.dat v(vcm) drop]} "*v(vcm)*missing*"
}

test wake_without_enable {
    fails {post wake [edit_case wake_reads_known.dat v(xchan.en) drop]} "*v(xchan.en)*missing*"
}

test wake_never_enabled {
    fails {post wake [edit_case wake_reads_known.dat v(xchan.en) zero]} "*never enabled*"
}

test wake_garbled_file {
    fails {post wake [file join $::cases garbled_number.dat]} "*not a number*"
}

# ------------------------------------------------------------------------------
# Wake history figures
# ------------------------------------------------------------------------------
test wake_history_known_answer {
    set figures [post wake_history [file join $::cases wake_history_known.dat]]
    near [dict get $figures first_error_mv] 0.4 0.005
    near [dict get $figures first_pixel_error_mv] 0.05 0.001
    near [dict get $figures first_channel_error_pct] 0.0408 0.001
    near [dict get $figures resumed_error_mv] -0.3 0.005
    near [dict get $figures resumed_channel_error_pct] 0.0613 0.001
    near [dict get $figures idle_error_mv] -0.5 0.005
    near [dict get $figures idle_error_pct] 0.1021 0.001
    near [dict get $figures idle_input_error_mv] -0.12 0.001
    near [dict get $figures idle_pixel_error_mv] -0.1 0.001
    near [dict get $figures idle_channel_error_pct] 0.0204 0.001
    near [dict get $figures converged_v] 0.49 1e-4
}

test wake_history_without_cut {
    fails {post wake_history [file join $::cases wake_history_uncut.dat]} "*PD cuts 0 reads, expected 1*"
}

test wake_history_gain_1 {
    fails {post wake_history [edit_case wake_history_known.dat v(xchan.s_g4) zero]} "*is not at gain 4*"
}

test wake_history_without_witness {
    fails {post wake_history [edit_case wake_history_known.dat v(wit_ref) drop]} "*only one of the undisturbed columns*"
}

test wake_history_reads_counted {
    fails {post wake_history [file join $::cases wake_reads_known.dat]} "*undisturbed columns*missing*"
}

# ------------------------------------------------------------------------------
# OTA gain search, on amplifiers of known gain
# ------------------------------------------------------------------------------
# Runs a case deck through ngspice from the project root, with a bench's own
# measure included, and returns its "name = value" figures, or the error.
proc case_figures {name} {
    set deck [file join $::cases $name]
    if {[catch {exec sh -c "cd [list $::root] && ngspice -b [list $deck] 2>&1"} output]} {
        set lines [lsearch -all -inline [split $output "\n"] "ERROR:*"]
        error [expr {[llength $lines] ? [join $lines "; "] : "ngspice failed: $output"}]
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

test ota_gain_known_answer {
    # g (1 - (vod/A)^2) with g = 2000 and A = 1 V: 64.06 dB at -0.45 V,
    # 66.02 dB at 0, 62.89 dB at +0.55 V, the least at the upper end
    set figures [case_figures ota_gain_sym.sp]
    near [dict get $figures low_db] 64.055 0.01
    near [dict get $figures mid_db] 66.021 0.01
    near [dict get $figures high_db] 62.892 0.01
    near [dict get $figures min_db] 62.892 0.01
}

test ota_gain_low_end_worse {
    # A = 0.6 V below zero: 58.84 dB at -0.45 V is now the least
    near [dict get [case_figures ota_gain_lowworse.sp] min_db] 58.84 0.01
}

test ota_gain_swing_short {
    fails {case_figures ota_gain_short.sp} "*never reaches 0.55 V*"
}

test ota_gain_never_balanced {
    fails {case_figures ota_gain_offset.sp} "*never balance*"
}

# ------------------------------------------------------------------------------
# Auto-zero openings, on az, az_b and col waveforms of known timing
# ------------------------------------------------------------------------------
test az_once_known_answer {
    # az 0.4 and 0.6 ns after the last ph1 starts to fall, col 0.8 and 1.5 ns later
    set figures [case_figures az_once.sp]
    near [dict get $figures az_openings] 1 0
    near [dict get $figures az_early_openings] 0 0
    near [dict get $figures az_open_delay_ns] 0.6 0.01
    near [dict get $figures early_late_ns] 0.8 0.01
    near [dict get $figures early_late_max_ns] 1.5 0.01
    near [dict get $figures az_pd_v] 0 0.001
}

test az_once_later_read_faster {
    set figures [case_figures az_once_swapped.sp]
    near [dict get $figures az_open_delay_ns] 0.6 0.01
    near [dict get $figures early_late_ns] 0.8 0.01
    near [dict get $figures early_late_max_ns] 1.5 0.01
}

test az_twice_first_read {
    set figures [case_figures az_twice.sp]
    near [dict get $figures az_openings] 2 0
    near [dict get $figures az_early_openings] 1 0
    near [dict get $figures early_late_ns] 0.8 0.01
}

test az_twice_second_read {
    # the cut read's az, open where its window starts, adds one early opening
    set figures [case_figures az_twice_late.sp]
    near [dict get $figures az_openings] 2 0
    near [dict get $figures az_early_openings] 2 0
}

test az_open_on_later_ph1 {
    set figures [case_figures az_open_late.sp]
    near [dict get $figures az_openings] 1 0
    near [dict get $figures az_open_delay_ns] 50.6 0.01
}

test az_not_cleared_by_pd {
    near [dict get [case_figures az_not_cleared.sp] az_pd_v] 1.2 0.001
}

test az_b_not_cleared_by_pd {
    # az at 0.6 V, az_b at 0.3 V: the PMOS line's 1.5 V is the larger
    near [dict get [case_figures az_b_not_cleared.sp] az_pd_v] 1.5 0.001
}

test az_never_closes {
    fails {case_figures az_never_closes.sp} "*az never closes in read 2*"
}

test az_never_opens {
    fails {case_figures az_never_opens.sp} "*az never opens in read 1*"
}

test az_missing_node {
    fails {case_figures az_missing.sp} "*v(az) or v(az_b) missing*"
}

# ------------------------------------------------------------------------------
# Model bench's co-simulation links
# ------------------------------------------------------------------------------
test model_cosim_links {
    # two d_cosim paths under a folder with capitals, one line without
    close [file tempfile probe]
    set dir [file join [file dirname $probe] CosimLinks_[pid]]
    file delete -force $dir
    file mkdir $dir
    ::lappend ::temporary $probe $dir
    set text "a sim_args=\[\"/Up/A.vvp\"\] delay=0.2n\nr1 a b 1k\nb sim_args=\[\"/Up/B.vvp\"\]"
    set lines [split [model::cosim_links $text $dir] "\n"]
    if {[lindex $lines 0] ne "a sim_args=\[\"./cosim1.vvp\"\] delay=0.2n"} {error "first line: [lindex $lines 0]"}
    if {[lindex $lines 1] ne "r1 a b 1k"} {error "second line: [lindex $lines 1]"}
    if {[lindex $lines 2] ne "b sim_args=\[\"./cosim2.vvp\"\]"} {error "third line: [lindex $lines 2]"}
    if {[file readlink [file join $dir cosim1.vvp]] ne "/Up/A.vvp"} {error "first link"}
    if {[file readlink [file join $dir cosim2.vvp]] ne "/Up/B.vvp"} {error "second link"}
}

# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------
test mismatch_known_answer {
    # sigma over n - 1: sqrt(500 / 3)
    set stats [mismatch::stats {1 10.0 2 20.0 3 30.0 4 40.0}]
    near [dict get $stats mean] 25.0 1e-9
    near [dict get $stats sigma] 12.9099 1e-4
    near [dict get $stats high] 63.7298 1e-4
    near [dict get $stats worst] 40.0 1e-9
    if {[dict get $stats sample] != 4} {error "worst sample [dict get $stats sample], expected 4"}
}

test mismatch_worst_first {
    set stats [mismatch::stats {1 40.0 2 30.0 3 20.0 4 10.0}]
    near [dict get $stats worst] 40.0 1e-9
    if {[dict get $stats sample] != 1} {error "worst sample [dict get $stats sample], expected 1"}
}

test mismatch_one_sample {
    fails {mismatch::stats {1 10.0}} "*too few*"
}

test mismatch_values_known {
    set samples [mismatch::samples [file join $::cases values_known.csv] cm_g1_mismatch ss]
    if {[dict keys $samples] ne {1 2 3}} {error "samples [dict keys $samples], expected 1 2 3"}
    set stats [mismatch::stats $samples]
    near [dict get $stats mean] 15.0 1e-9
    near [dict get $stats sigma] 3.0 1e-9
    near [dict get $stats high] 24.0 1e-9
    if {[dict get $stats sample] != 2} {error "worst sample [dict get $stats sample], expected 2"}
}

test mismatch_values_missing {
    fails {mismatch::samples [file join $::cases no_such_file.csv] cm_g1_mismatch ss} "*missing*"
}

test mismatch_values_short_line {
    fails {mismatch::samples [file join $::cases values_short.csv] cm_g1_mismatch ss} "*4 fields*"
}

test mismatch_values_not_a_number {
    fails {mismatch::samples [file join $::cases values_nan.csv] cm_g1_mismatch ss} "*not a number*"
}

test mismatch_values_wrong_file {
    fails {mismatch::samples [file join $::cases step_tau30.dat] cm_g1_mismatch ss} "*header*"
}

test mismatch_verdict_at_limit {
    set under [dict create count 30 mean 30.0 sigma 3.3 worst 38.0 sample 7 high 39.9]
    set over [dict create count 30 mean 30.0 sigma 3.4 worst 38.0 sample 7 high 40.2]
    lassign [mismatch::table [list {cm.error_g1_mv ss} $under] 40.0] table verdict
    if {$verdict} {error "39.9 mV failed"}
    lassign [mismatch::table [list {cm.error_g1_mv ss} $under {cm.error_g4_mv ff} $over] 40.0] table verdict
    if {!$verdict || ![string match "*missed*" [lindex $table end]]} {error "40.2 mV passed"}
    lassign [mismatch::table [list {cm.error_g1_mv ss} [dict create error "no run"]] 40.0] table verdict
    if {!$verdict} {error "a figure without samples passed"}
}

test mismatch_corners {
    if {$mismatch::corners ne {ss ff sf_low_cold fs_low_cold}} {
        error "corners $mismatch::corners"
    }
    fails {mismatch::main {-corners "ss sf"}} "*corner sf is not one of*"
    fails {mismatch::main {-j 0}} "*positive count*"
}

test mismatch_configuration_files {
    set files [mismatch::configuration_files configs/sweep.toml $::cases]
    if {$files ne {configs/sweep.toml configs/channel.toml configs/limits.toml}} {
        error "files $files"
    }
    set rows [mismatch::sampled_rows [lmap file $files {file join $::cases $file}] cm.error_g1_mv]
    if {$rows ne {cm_g1_skew cm_g1_mismatch}} {error "rows $rows"}
}

test mismatch_configuration_of_sweep {
    set files [mismatch::configuration_files $mismatch::config $::root]
    if {$files ne {sweeps/mismatch.toml signoff/oricol.toml signoff/oricol.limits.toml}} {
        error "files $files"
    }
}

test mismatch_configuration_broken {
    fails {mismatch::configuration_files configs/missing.toml $::cases} "*no_such.toml is missing*"
    fails {mismatch::configuration_files configs/unquoted.toml $::cases} "*not a quoted path*"
}

test mismatch_values_skewed_corner {
    set path [file join $::cases values_skewed.csv]
    set samples [mismatch::samples $path cm_g1_mismatch sf_low_cold]
    if {[dict keys $samples] ne {1 2}} {error "samples [dict keys $samples], expected 1 2"}
    set stats [mismatch::stats $samples]
    near [dict get $stats mean] 25.0 1e-9
    near [dict get $stats worst] 30.0 1e-9
    set samples [mismatch::samples $path cm_g1_mismatch fs_low_cold]
    if {[dict get $samples 1] != -7.0} {error "fs_low_cold sample 1 is [dict get $samples 1]"}
}

test mismatch_table_four_corners {
    set results {}
    set value 10.0
    foreach corner $mismatch::corners {
        foreach figure $mismatch::figures {
            lappend results [list $figure $corner] \
                [dict create count 30 mean $value sigma 2.0 worst [expr {$value + 5}] sample 3 high [expr {$value + 6}]]
            set value [expr {$value + 1}]
        }
    }
    lassign [mismatch::table $results 40.0] table verdict
    if {$verdict} {error "every corner under the limit failed"}
    if {[llength $table] != 10} {error "[llength $table] lines, expected 10"}
    if {![string match "| `cm.error_g4_mv` | fs_low_cold | 30 | 17.00 | 2.00 | 22.00 | 3 | 23.00 | met |" [lindex $table end]]} {
        error "last line [lindex $table end]"
    }
}

# ------------------------------------------------------------------------------
# Crossing runs
# ------------------------------------------------------------------------------
test crossings_parse_figures {
    set text "switch ss_hot: ron_tg_kohm=2.5623, ron_max_kohm=5.1565\n"
    append text "row switch_ron, missed on the schematic: 5.15645 kohm (at most 5) at ss_hot\n"
    set run [crossings::parse $text switch ss_hot]
    if {[dict get $run figures] ne {ron_tg_kohm 2.5623 ron_max_kohm 5.1565}} {
        error "figures [dict get $run figures]"
    }
    if {[dict get $run error] ne {}} {error "error [dict get $run error]"}
    if {[lindex [dict get $run rows switch_ron] 0] ne "missed on the schematic"} {
        error "rows [dict get $run rows]"
    }
}

test crossings_parse_failed_run {
    set text "read_g4 ss_hot: the post of bench read_g4 exited with 1: read_post: settling step\n"
    set run [crossings::parse $text read_g4 ss_hot]
    if {[dict get $run figures] ne {} || ![string match "*exited with 1*" [dict get $run error]]} {
        error "run $run"
    }
    set run [crossings::parse "garbled output\n" read_g4 ss_hot]
    if {![string match "no result line*" [dict get $run error]]} {error "run $run"}
    set run [crossings::parse "read_g4 ss_hot: gain=3.99, step_v=nan\n" read_g4 ss_hot]
    if {[dict get $run error] eq {}} {error "a nan figure was read"}
}

test crossings_parse_range {
    # a figure printed twice by one run
    set run [crossings::parse "loop_dm ss_hot: dc_gain_db=65.01..65.02, pm_deg=81.5\n" loop_dm ss_hot]
    if {[dict get $run figures] ne {dc_gain_db 65.01..65.02 pm_deg 81.5}} {
        error "figures [dict get $run figures]"
    }
}

test crossings_table_marks_misses {
    set rows {switch_ron switch.ron_max_kohm}
    set results [dict create]
    dict set results a switch [crossings::parse "switch a: ron_max_kohm=4.5\nrow switch_ron, met on the schematic: 4.5 kohm (at most 5) at a\n" switch a]
    dict set results b switch [crossings::parse "switch b: ron_max_kohm=5.2\nrow switch_ron, missed on the schematic: 5.2 kohm (at most 5) at b\n" switch b]
    dict set results c switch [crossings::parse "switch c: the deck failed\n" switch c]
    lassign [crossings::table $results {a b c} {switch} $rows] lines notes
    if {[lindex $lines 2] ne "| `switch.ron_max_kohm` | at most 5 | 4.5 | **5.2** miss | no run |"} {
        error "line '[lindex $lines 2]'"
    }
    if {[llength $notes] != 1 || ![string match "*at c gave no figures: the deck failed" [lindex $notes 0]]} {
        error "notes $notes"
    }
}

test crossings_table_miss_off_the_crossing {
    # the hot row's extra run at 85 C misses, the crossing's own value is met
    set rows {gain_swing ota.min_db gain_swing_hot ota.min_db}
    set log "ota a: min_db=69.0\nota a temp=85: min_db=64.6\n"
    append log "row gain_swing, met on the schematic: 69.0 dB (at least 66) at a\n"
    append log "row gain_swing_hot, missed on the schematic: 64.6 dB (at least 66) at a temp=85\n"
    set results [dict create]
    dict set results a ota [crossings::parse $log ota a]
    dict set results b ota [crossings::parse "ota b: min_db=60.0\nrow gain_swing, missed on the schematic: 60.0 dB (at least 66) at b\n" ota b]
    lassign [crossings::table $results {a b} {ota} $rows] lines notes
    if {[lindex $lines 2] ne "| `ota.min_db` | at least 66 | 69.0 | **60.0** miss |"} {
        error "line '[lindex $lines 2]'"
    }
}

# ------------------------------------------------------------------------------
# Wake comparison
# ------------------------------------------------------------------------------
# A run folder as signoff sim leaves it, with its log, in a temporary folder.
proc compare_run {case log} {
    set folder [file join [file dirname [file tempfile path]] wake_compare_test_[pid]_[incr ::compare_runs]]
    file delete $path
    ::lappend ::temporary $folder
    file mkdir [file join $folder spec wake_reads tt]
    if {$case ne {}} {
        file copy [file join $::cases $case] [file join $folder spec wake_reads tt wake_reads.dat]
    }
    set channel [open $folder.log w]
    puts -nonewline $channel $log
    close $channel
    ::lappend ::temporary $folder.log
    return $folder
}
set compare_runs 0

proc compare_result {cm settle {failed {}}} {
    set figures [dict create reads 12 cm_settle_ns $cm cm_read 2 settle_ns $settle settle_read 1 \
        first_cm_error_mv 70.0 first_error_mv -5.0 first_input_error_mv -2.0 cm_final_mv -4.0 converged_v 0.49 \
        cm_last_change_mv 0.001 last_change_mv -0.002]
    return [dict create status 0 figures $figures failed $failed]
}

test compare_spice_time {
    near [compare::seconds 1.2u] 1.2e-6 1e-15
    near [compare::seconds 500n] 5e-7 1e-15
    near [compare::seconds 2e-6] 2e-6 1e-15
    fails {compare::seconds 1.2x} "*no SPICE time*"
}

test compare_reads_run {
    set folder [compare_run wake_reads_known.dat "wake_reads tt: reads=5\nexit 0\n"]
    set run [compare::read_run $folder $folder.log tt 1.8 3.8e-6]
    if {[dict get $run failed] ne {}} {error "failed: [dict get $run failed]"}
    near [dict get $run figures cm_settle_ns] 2292.0 0.5
    near [dict get $run figures settle_ns] 1434.3 1.0
    if {[dict get $run status] ne "0"} {error "run $run"}
}

test compare_short_run {
    set folder [compare_run wake_reads_known.dat "exit 0\n"]
    set run [compare::read_run $folder $folder.log tt 1.8 8.85e-6]
    if {![string match "*short of*" [dict get $run failed]]} {error "run $run"}
}

test compare_failed_runs {
    set folder [compare_run wake_reads_known.dat "exit 1\n"]
    set run [compare::read_run $folder $folder.log tt 1.8 3.8e-6]
    if {![string match "*exited with 1*" [dict get $run failed]]} {error "run $run"}
    set folder [compare_run wake_reads_known.dat "killed\n"]
    set run [compare::read_run $folder $folder.log tt 1.8 3.8e-6]
    if {![string match "*no exit status*" [dict get $run failed]]} {error "run $run"}
    set folder [compare_run wake_reads_drifting.dat "exit 0\n"]
    set run [compare::read_run $folder $folder.log tt 1.8 3.8e-6]
    if {![string match "*not converged*" [dict get $run failed]]} {error "run $run"}
}

test compare_missing_data {
    set folder [compare_run {} "exit 1\n"]
    set run [compare::read_run $folder $folder.log tt 1.8 3.8e-6]
    if {![string match "*missing*" [dict get $run failed]]} {error "run $run"}
    set run [compare::read_run $folder $folder.missing tt 1.8 3.8e-6]
    if {![string match "no log*" [dict get $run failed]]} {error "run $run"}
}

test compare_known_table {
    set results [dict create]
    dict set results precharged tt [compare_result 1000.0 700.0]
    dict set results conventional tt [compare_result 3500.0 2100.0]
    lassign [compare::table $results tt] lines notes broken changes
    if {[lindex $lines 2] ne "| tt | precharged | 1000.0 (read 2) | 700.0 (read 1) | 70.00 | -5.000 | -2.000 | -4.00 | 0.4900 |"} {
        error "line '[lindex $lines 2]'"
    }
    if {[lindex $lines end] ne "| tt | ratio conventional / precharged | 3.500 | 3.000 | | | | | |"} {
        error "line '[lindex $lines end]'"
    }
    if {$broken || [llength $notes]} {error "broken $broken, notes $notes"}
    near [lindex $changes 0] 0.001 1e-9
    near [lindex $changes 1] 0.002 1e-9
}

test compare_ratio_both_orders {
    # conventional slower in one time and faster in the other
    set results [dict create]
    dict set results precharged tt [compare_result 600.0 800.0]
    dict set results conventional tt [compare_result 900.0 400.0]
    lassign [compare::table $results tt] lines notes broken
    if {[lindex $lines end] ne "| tt | ratio conventional / precharged | 1.500 | 0.500 | | | | | |"} {
        error "line '[lindex $lines end]'"
    }
}

test compare_failed_circuit {
    # either circuit failing fails the comparison and leaves no ratio
    foreach circuit {precharged conventional} {
        set results [dict create]
        dict set results precharged tt [compare_result 1000.0 700.0]
        dict set results conventional tt [compare_result 3500.0 2100.0]
        dict set results $circuit tt [compare_result 1.0 1.0 "signoff sim exited with 1"]
        lassign [compare::table $results tt] lines notes broken
        if {!$broken} {error "a failed $circuit run passed"}
        if {![string match "*none | none*" [lindex $lines end]]} {error "line '[lindex $lines end]'"}
        if {![string match "*$circuit circuit at tt failed: signoff sim exited with 1*" [join $notes]]} {error "notes $notes"}
    }
}

# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------
proc read_rows {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    return $lines
}

test plots_wake_from_release {
    # PD released at 98 ns; CM -2.992 mV at the end, 0.49 V out
    set target [file tempfile path]
    close $target
    ::lappend ::temporary $path
    plots::wake [file join $::cases wake_reads_known.dat] $path
    set rows [read_rows $path]
    near [lindex $rows 0 0] 2.0 0.01
    near [lindex $rows end 0] 3742.0 0.01
    near [lindex $rows end 1] 0.49 1e-3
    near [lindex $rows end 2] -2.992 0.01
}

test plots_settling_read {
    # third read of the gain-4 case: amplify from 2500 ns, held at 2800 ns
    set target [file tempfile path]
    close $target
    ::lappend ::temporary $path
    plots::read_g4 [file join $::cases read_g4_known.dat] tt $path
    set rows [read_rows $path]
    near [lindex $rows 0 0] -10.0 2.0
    near [lindex $rows end 0] 300.0 2.0
    near [lindex $rows end 1] [expr {3.98 * 0.2375 - 0.45}] 2e-3
}

test plots_cm_needs_two_holds {
    fails {plots::cm [file join $::cases wake_reads_known.dat] {a b}} "*holds 5 holds, expected 2*"
}

# ------------------------------------------------------------------------------
# Linearity records
# ------------------------------------------------------------------------------
proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The case's five gain-4 reads, then five at gain 1.
proc case_schedule {} {
    return {{4 0} {4 0.25} {4 0.5} {4 0.75} {4 1} {1 0} {1 0.25} {1 0.5} {1 0.75} {1 1}}
}

test linearity_fit_known_line {
    lassign [linearity::fit {0 1 2 3} {1.0 3.0 5.0 7.0}] slope intercept
    near $slope 2.0 1e-12
    near $intercept 1.0 1e-12
    lassign [linearity::fit {0 1 2 3} {2.0 -1.0 -4.0 -7.0}] slope intercept
    near $slope -3.0 1e-12
    near $intercept 2.0 1e-12
}

test linearity_deviation_both_signs {
    # line 1.1 x + 0.1, residuals -0.1, -0.2, +0.7, -0.4; then all negated
    set xs {0 1 2 3}
    lassign [linearity::deviation $xs {0 1 3 3} [linearity::fit $xs {0 1 3 3}]] worst at
    near $worst 0.7 1e-9
    if {$at != 2} {error "worst at index $at, expected 2"}
    lassign [linearity::deviation $xs {0 -1 -3 -3} [linearity::fit $xs {0 -1 -3 -3}]] worst at
    near $worst -0.7 1e-9
    if {$at != 2} {error "worst at index $at, expected 2"}

    # mirrored: the smaller deviation of the other sign comes first
    lassign [linearity::deviation $xs {3 3 1 0} [linearity::fit $xs {3 3 1 0}]] worst at
    near $worst 0.7 1e-9
    if {$at != 1} {error "worst at index $at, expected 1"}
}

test linearity_fit_bad_input {
    fails {linearity::fit {0 1} {0 1}} "*too few*"
    fails {linearity::fit {2 2 2} {0 1 2}} "*one abscissa*"
    fails {linearity::fit {0 1 2} {0 nan 2}} "*not a number*"
    fails {linearity::fit {0 1 2} {0 1}} "*against*"
}

test linearity_model_known_answer {
    # gain 4: 0.2 V/fC with +3 mV at 2 fC; gain 1: 0.05 V/fC with -5 mV at 4 fC
    set model [linearity::parse_model [case_text linearity_model.txt]]
    near [dict get $model full_g4] 4.0 1e-9
    near [dict get $model full_g1] 8.0 1e-9
    set reads [linearity::scheduled $model [case_schedule]]
    set four [linearity::transfer $reads 4]
    if {[dict get $four count] != 5} {error "[dict get $four count] gain-4 reads, expected 5"}
    near [dict get $four slope] 0.2 1e-9
    near [dict get $four column_gain] 4.0 1e-9
    near [dict get $four column_intercept] -0.4494 1e-9
    near [dict get $four deviation] 2.4e-3 1e-9
    near [dict get $four percent] 0.24 1e-6
    near [dict get $four at] 2.0 1e-9
    set one [linearity::transfer $reads 1]
    near [dict get $one slope] 0.05 1e-9
    near [dict get $one column_gain] 1.0 1e-9
    near [dict get $one deviation] -4.0e-3 1e-9
    near [dict get $one at] 4.0 1e-9
}

test linearity_model_gain_mismatch {
    set model [linearity::parse_model [case_text linearity_model.txt]]
    fails {linearity::scheduled $model [lreplace [case_schedule] 5 5 {4 0}]} "*came out at gain 1*"
    fails {linearity::scheduled $model [lrange [case_schedule] 1 end]} "*schedule holds 9*"
}

test linearity_model_garbled {
    set text [case_text linearity_model.txt]
    fails {linearity::parse_model [string map {-0.0470000 nan} $text]} "*not a number*"
    fails {linearity::parse_model [string map {"reads = 10" ""} $text]} "*did not finish*"
    fails {linearity::parse_model [string map {"read 3 " "read 4 "} $text]} "*out of order*"
    fails {linearity::parse_model [string map {"pulse_ns = 40.000" "pulse = 40"} $text]} "*not understood*"
    fails {linearity::parse_model [string map {"full_scale_g1_fc = 8.000000\n" ""} $text]} "*no full_g1*"
    fails {linearity::parse_model {}} "*no full_g4*"
}

# The parameters file's header says where its values came from.
proc params_file {text} {
    set channel [file tempfile path]
    puts $channel $text
    close $channel
    return $path
}

test linearity_parameters_origin {
    set generated [params_file "// ===\n// model_params.svh -- parameters\n// ===\n// Generated by scripts/model.tcl\nlocalparam real A0 = 1.0;"]
    set provisional [params_file "// ===\n// model_params.svh -- provisional parameters\n// ===\nlocalparam real A0 = 1.0;"]
    set neither [params_file "// model_params.svh\nlocalparam real A0 = 1.0;\n// generated below the header does not count"]
    set results [list [linearity::parameters $generated] [linearity::parameters $provisional]]
    set refused [catch {linearity::parameters $neither} message]
    file delete $generated $provisional $neither
    if {$results ne {generated provisional}} {
        error "got $results"
    }
    if {!$refused || ![string match "*neither provisional nor generated*" $message]} {
        error "a file without either word gave '$message'"
    }
    fails {linearity::parameters /nonexistent/model_params.svh} "*couldn't open*"
}

test linearity_deck_charges {
    set text "charge1_fc          =  0.00000e+00\ncharge2_fc          =  1.25049e+00\n"
    set charges [linearity::deck_charges $text]
    if {[llength $charges] != 2} {error "charges $charges"}
    near [lindex $charges 1] 1.25049 1e-9
    fails {linearity::deck_charges "charge2_fc = 1.0\n"} "*no charge1*"
    fails {linearity::deck_charges "charge1_fc = 1.0x\n"} "*not a number*"
    fails {linearity::deck_charges "no measures\n"} "*no charges*"
}

test linearity_deck_reads {
    # the reads of the gain-4 case after the first, with the gain pin low
    set reads [linearity::deck_reads [wave::load [file join $::cases read_g4_known.dat]] 0.9]
    if {[llength $reads] != 3} {error "[llength $reads] reads, expected 3"}
    foreach read $reads input {0.06 0.2375 0.245} {
        if {[dict get $read gain] != 1} {error "gain [dict get $read gain], expected 1"}
        near [dict get $read input] $input 1e-6
        near [dict get $read sample] [expr {3.98 * $input - 0.45}] 1e-3
    }
    fails {linearity::deck_reads [wave::load [edit_case read_g4_known.dat v(xchan.s_g4) drop]] 0.9} "*v(xchan.s_g4)*missing*"
}

test linearity_same_pulses {
    set model [linearity::parse_model [case_text linearity_model.txt]]
    set reads [list [dict create gain 4] [dict create gain 1]]
    set schedule [linearity::same_pulses $model $reads {2.0 2.0}]
    near [lindex $schedule 0 1] 0.5 1e-12
    near [lindex $schedule 1 1] 0.25 1e-12
    if {[lindex $schedule 0 0] != 4 || [lindex $schedule 1 0] != 1} {error "schedule $schedule"}
    fails {linearity::same_pulses $model $reads {2.0}} "*2 reads*1 charges*"
}

test linearity_comparison_sign {
    # model above the transistors by 10 mV, then below by 20 mV
    set model [list [dict create charge 1.0 input 0.05 sample 0.31] [dict create charge 2.0 input 0.1 sample 0.48]]
    set deck [list [dict create gain 4 input 0.04 sample 0.30] [dict create gain 4 input 0.09 sample 0.50]]
    set rows [linearity::comparison $model $deck {1.0 2.0}]
    near [dict get [lindex $rows 0] difference] 0.01 1e-12
    near [dict get [lindex $rows 1] difference] -0.02 1e-12
    fails {linearity::comparison $model $deck {1.0 2.1}} "*deck gave 2.1 fC*"
}

test linearity_transistor_line {
    # gain 4 on 0.2 V/fC with -1 mV at the middle read; gain 1 exact
    set rows {}
    foreach charge {0 1 2} sample {-0.45 -0.251 -0.05} {
        lappend rows [dict create gain 4 charge $charge transistors $sample]
    }
    foreach charge {0 2 4} sample {-0.1 0.0 0.1} {
        lappend rows [dict create gain 1 charge $charge transistors $sample]
    }
    set lines [linearity::deck_fit $rows]
    near [lindex [dict get $lines 4] 0] 0.2 1e-9
    near [lindex [dict get $lines 4] 1] [expr {-2e-3 / 3}] 1e-9
    near [lindex [dict get $lines 1] 0] 0.05 1e-9
    fails {linearity::deck_fit [lrange $rows 0 3]} "*too few*"
}

# ------------------------------------------------------------------------------
# Model bench parameters
# ------------------------------------------------------------------------------
set model_cases [file join $cases model]

test model_quadratic_known_answer {
    set xs {}
    set ys {}
    foreach x {2.2 2.3 2.4 2.5 2.6} {
        lappend xs $x
        lappend ys [expr {1.3 + 0.83 * ($x - 2.56) - 0.02 * ($x - 2.56) ** 2}]
    }
    lassign [model::quadratic $xs $ys 2.56] c0 c1 c2
    near $c0 1.3 1e-9
    near $c1 0.83 1e-9
    near $c2 -0.02 1e-8
}

test model_quadratic_too_few_points {
    fails {model::quadratic {1 2 3} {1 2 3} 0} "*at least 4 points*"
}

test model_crossing_both_directions {
    near [model::crossing {0 1 2 3} {0 2 4 6} 3.0] 1.5 1e-12
    near [model::crossing {0 1 2 3} {6 4 2 0} 3.0] 1.5 1e-12
    fails {model::crossing {0 1 2} {0 1 2} 5.0} "*never reaches*"
}

test model_time_constant_rise_and_fall {
    set data [wave::load [file join $::cases step_tau30.dat]]
    set time [wave::column $data time]
    set out [wave::column $data v(out)]
    near [expr {[model::time_constant $time $out 10e-9] * 1e9}] 30.0 0.3
    set fall {}
    foreach v $out {lappend fall [expr {-$v}]}
    near [expr {[model::time_constant $time $fall 10e-9] * 1e9}] 30.0 0.3
}

test model_pixel_known_answer {
    set pixel [model::pixel $::model_cases 3.3]
    near [dict get $pixel VD_RESET] 2.56 1e-6
    near [dict get $pixel CD_RESET] 20e-15 0.05e-15
    near [dict get $pixel CD_SLOPE] -2e-15 0.2e-15
    near [dict get $pixel COL_RESET] 1.33 1e-6
    near [dict get $pixel COL_GAIN] 0.826 1e-6
    near [dict get $pixel COL_CURV] -0.0064 1e-5
    near [dict get $pixel REP_GAIN] 0.8276 1e-6
    near [dict get $pixel REP_CURV] -0.007 1e-5
    near [dict get $pixel TAU_COL] 18e-9 0.3e-9
    near [dict get $pixel SLEW_COL] 7e6 0.05e6
    near [dict get $pixel CGS_RATIO] 0.05 1e-4
}

# The diode's tail on its column, moved with it, against it, and not at all.
test model_pixel_coupling {
    set tran [wave::load [file join $::model_cases pixel_tran.dat]]
    set column [wave::column $tran v(col_st)]
    near [model::ratio $column [wave::column $tran v(diode_st)]] 0.05 1e-4
    set against {}
    foreach c $column {
        lappend against [expr {2.3 - 0.1 * $c}]
    }
    near [model::ratio $column $against] -0.1 1e-4
    fails {model::ratio [lrepeat 20 1.2] [lrepeat 20 2.3]} "*spread*"
    fails {model::ratio {1 2 3} {1 2 3}} "*at least 10 pairs*"
}

# A column falling at 7 mV/ns for 20 ns, then at 2 mV/ns; one rising only.
test model_steepest_fall {
    set time {}
    set fall {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend time $t
        lappend fall [expr {$t < 20e-9 ? 1.3 - 7e6 * $t : 1.16 - 2e6 * ($t - 20e-9)}]
    }
    near [model::steepest_fall $time $fall 0 100e-9 5e-9] 7e6 1e3
    near [model::steepest_fall $time $fall 30e-9 100e-9 5e-9] 2e6 1e3
    set rise {}
    foreach v $fall {
        lappend rise [expr {2.0 - $v}]
    }
    fails {model::steepest_fall $time $rise 0 100e-9 5e-9} "*never falls*"
}

test model_pixel_without_short_light {
    set dir [file join [file dirname [file tempfile path]] model_pixel_test_[pid]]
    file delete $path
    ::lappend ::temporary $dir
    file mkdir $dir
    file copy [file join $::model_cases pixel_dc.dat] $dir
    file copy [edit_case model/pixel_tran.dat v(col_st) drop] [file join $dir pixel_tran.dat]
    fails {model::pixel $dir 3.3} "*v(col_st)*missing*"
}

test model_pixel_missing_run {
    fails {model::pixel [file join $::model_cases no_such_folder] 3.3} "*missing*"
}

test model_ota_known_answer {
    set ota [model::ota $::model_cases "c_outp = 1.3e-12\nc_outn = 1.4e-12"]
    near [dict get $ota A0] 5000.0 1.0
    near [dict get $ota GM] 450e-6 1e-9
    near [dict get $ota I_SLEW] 22.25e-6 1e-12
    near [dict get $ota ota_source_ua] 27.0 1e-9
    near [dict get $ota ota_sink_ua] 17.5 1e-9
    near [dict get $ota C_LOAD] 1.35e-12 1e-18
}

test model_ota_missing_load {
    fails {model::ota $::model_cases "c_outp = 1.3e-12"} "*does not print c_outn*"
}

test model_caps_known_answer {
    set channel [open [file join $::model_cases caps_known.log] r]
    set caps [model::caps [read $channel]]
    close $channel
    near [dict get $caps CS_P] 500e-15 1e-20
    near [dict get $caps CF_N] 125e-15 1e-20
    near [dict get $caps CG_P] 375e-15 1e-20
    near [dict get $caps CPED_N] 31e-15 1e-20
    near [dict get $caps CX_P] 114e-15 1e-20
    near [dict get $caps CC] 105e-15 1e-20
    near [dict get $caps CR] 57e-15 1e-20
}

test model_caps_garbled {
    set channel [open [file join $::model_cases caps_nan.log] r]
    set text [read $channel]
    close $channel
    fails {model::caps $text} "*cf_n*not a number*"
    set channel [open [file join $::model_cases caps_short.log] r]
    set text [read $channel]
    close $channel
    fails {model::caps $text} "*does not print cr_both*"
}

test model_bias_known_answer {
    near [expr {[dict get [model::bias $::model_cases 1.8] T_BIAS_START] * 1e9}] 184.2 0.5
}

test model_bias_missing_run {
    fails {model::bias [file join $::model_cases no_such_folder] 1.8} "*missing*"
}

test model_failed_run_log {
    fails {model::check_log ota "x\nError: no such vector vod\n"} "*no such vector*"
    fails {model::check_log pixel "doAnalyses: TRAN:  Timestep too small; time = 1e-7"} "*Timestep too small*"
    model::check_log caps "Warning: Eta0 is negative\ncs_p = 5e-13\n"
}

test model_closed_gain {
    near [model::closed_gain 4.0 1.0 0.0 0.0 1e12] 4.0 1e-9
    near [model::closed_gain 4.0 1.0 0.0 0.0 1000.0] [expr {4.0 / 1.005}] 1e-9
}

# ------------------------------------------------------------------------------
# Noise: CDS weighting and the estimate from two runs
# ------------------------------------------------------------------------------
# Log grid of the noise bench, 1 kHz to 1 GHz at 50 points a decade
proc noise_grid {} {
    set grid {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend grid [expr {1e3 * 10 ** ($k / 50.0)}]
    }
    return $grid
}

# Cosine integral: power series below 4, asymptotic series above 40
proc cosine_integral {x} {
    if {$x < 4.0} {
        set sum [expr {0.5772156649015329 + log($x)}]
        set term 1.0
        for {set k 1} {$k < 40} {incr k} {
            set term [expr {-$term * $x * $x / ((2 * $k - 1) * (2 * $k))}]
            set sum [expr {$sum + $term / (2 * $k)}]
        }
        return $sum
    }
    if {$x < 40.0} { error "no series for Ci($x)" }
    set f [expr {(1.0 - 2.0 / ($x * $x) + 24.0 / $x ** 4) / $x}]
    set g [expr {(1.0 - 6.0 / ($x * $x) + 120.0 / $x ** 4) / ($x * $x)}]
    return [expr {$f * sin($x) - $g * cos($x)}]
}

# An ASCII rawfile of one noise plot, as ngspice writes it
proc write_noise_raw {path vectors} {
    set names [dict keys $vectors]
    set channel [open $path w]
    puts $channel "Title: test case\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: [llength [dict get $vectors frequency]]\nVariables:"
    set k 0
    foreach name $names {
        puts $channel "\t$k\t$name\tvoltage-density"
        incr k
    }
    puts $channel "Values:"
    set p 0
    foreach f [dict get $vectors frequency] {
        set first 1
        foreach name $names {
            set value [lindex [dict get $vectors $name] $p]
            if {$first} {
                puts $channel " $p\t$value"
                set first 0
            } else {
                puts $channel "\t$value"
            }
        }
        puts $channel ""
        incr p
    }
    close $channel
    ::lappend ::temporary $path
}

# Two runs of three devices: white follower noise of density s in both
# samples, the OTA in the amplify sample alone, the select with a kit term
# that is dropped, and a PGA switch in both (its auto-zero part is kT/C).
proc noise_case {name {gain 4.0} {s 1e-16}} {
    set grid [noise_grid]
    set follow [expr {sqrt($s)}]
    set points [llength $grid]
    set amp_follow [lrepeat $points [expr {$gain * $follow}]]
    set amp_ota [lrepeat $points [expr {$gain * $follow}]]
    set amp_select [lrepeat $points [expr {$gain * $follow}]]
    set amp_select_id [lrepeat $points [expr {$gain * $follow}]]
    set amp_switch [lrepeat $points 0.0]
    set total [lrepeat $points [expr {$gain * $follow * sqrt(3.0)}]]
    set amplify [dict create frequency $grid onoise_spectrum $total \
        onoise.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5 $amp_follow \
        onoise.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5.1overf $amp_follow \
        onoise.m.xota.xin1.msky130_fd_pr__nfet_01v8_lvt $amp_ota \
        onoise.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5 $amp_select \
        onoise.m.xpixsig.xselect.msky130_fd_pr__nfet_g5v0d10v5.id $amp_select_id \
        onoise_r.xcaps.xcolp.rbody $amp_switch \
        onoise_r.xcaps.xcolp.rbody_thermal $amp_switch]
    set az_switch [lrepeat $points $follow]
    set autozero [dict create frequency $grid \
        onoise_spectrum [lrepeat $points [expr {$follow * sqrt(2.0)}]] \
        onoise.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5 [lrepeat $points $follow] \
        onoise_r.xcaps.xcolp.rbody $az_switch]
    set folder [file join [pwd] build tests noise_$name]
    file mkdir $folder
    write_noise_raw [file join $folder noise_amp.raw] $amplify
    write_noise_raw [file join $folder noise_az.raw] $autozero
    set channel [open [file join $folder noise_run.txt] w]
    puts $channel "gain = $gain\ntkelvin = 300\ncs_ff = 500\ncf_ff = 125\nctot_ff = 750"
    close $channel
    ::lappend ::temporary $folder
    return $folder
}

test noise_white_twice {
    set grid [noise_grid]
    set white [lrepeat [llength $grid] 1e-16]
    set parts [noise::weigh $grid $white $white 400e-9]
    set weighted [expr {[dict get $parts az] + [dict get $parts amp] - 2 * [dict get $parts cross]}]
    near [expr {$weighted / (2e-16 * (1e9 - 1e3))}] 1.0 0.001
    near [expr {[dict get $parts amp] / (1e-16 * (1e9 - 1e3))}] 1.0 0.001
}

test noise_flicker_closed_form {
    set grid [noise_grid]
    set flicker [lmap f $grid {expr {1e-10 / $f}}]
    set parts [noise::weigh $grid $flicker $flicker 400e-9]
    set weighted [expr {[dict get $parts az] + [dict get $parts amp] - 2 * [dict get $parts cross]}]
    set w [expr {2 * acos(-1) * 400e-9}]
    set exact [expr {2e-10 * (log(1e9 / 1e3) - [cosine_integral [expr {$w * 1e9}]] + [cosine_integral [expr {$w * 1e3}]])}]
    near [expr {$weighted / $exact}] 1.0 0.01
    # the same flicker counted flat in both samples is far larger
    if {[dict get $parts az] + [dict get $parts amp] < 1.5 * $weighted} {
        error "flat flicker [dict get $parts az] is not above its weighted $weighted"
    }
}

test noise_low_tone_removed {
    set grid [noise_grid]
    set tone [lrepeat [llength $grid] 0.0]
    # one grid point at 10 kHz
    lset tone 50 1e-8
    set parts [noise::weigh $grid $tone $tone 400e-9]
    set weighted [expr {[dict get $parts az] + [dict get $parts amp] - 2 * [dict get $parts cross]}]
    if {$weighted > 1e-3 * [dict get $parts amp]} {
        error "tone kept: $weighted of [dict get $parts amp]"
    }
}

test noise_weigh_bad_spectra {
    set grid [noise_grid]
    set white [lrepeat [llength $grid] 1e-16]
    fails {noise::weigh $grid [lrange $white 1 end] $white} "*points*"
    set negative $white
    lset negative 7 -1e-16
    fails {noise::weigh $grid $white $negative} "*not a power*"
    fails {noise::weigh [lreverse $grid] $white $white} "*falls*"
}

test noise_estimate_known_answer {
    set figures [exec tclsh [file join $::root scripts noise_post.tcl] [noise_case known]]
    set values [dict create]
    foreach line [split $figures "\n"] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set values $name $value
    }
    # 1e-16 V^2/Hz over 1 GHz is 316 uV a sample at the column
    set sample [expr {1e6 * sqrt(1e-16 * (1e9 - 1e3))}]
    near [dict get $values follower_uv] [expr {sqrt(2) * $sample}] 1.0
    near [dict get $values flat_follower_uv] [expr {sqrt(2) * $sample}] 1.0
    near [dict get $values ota_amp_uv] $sample 1.0
    near [dict get $values ota_az_uv] 0.0 0.01
    near [dict get $values select_uv] 0.0 0.01
    near [dict get $values switch_uv] 0.0 0.01
    near [dict get $values ktc_uv] 157.6 0.2
    near [dict get $values input_uv] [expr {sqrt(3 * $sample ** 2 + 157.6 ** 2)}] 1.0
}

test noise_estimate_through_gain {
    set values [dict create]
    foreach line [split [exec tclsh [file join $::root scripts noise_post.tcl] [noise_case gain 1.0]] "\n"] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set values $name $value
    }
    set sample [expr {1e6 * sqrt(1e-16 * (1e9 - 1e3))}]
    near [dict get $values ota_amp_uv] $sample 1.0
}

test noise_missing_run {
    set folder [noise_case missing]
    file delete [file join $folder noise_az.raw]
    fails {exec tclsh [file join $::root scripts noise_post.tcl] $folder} "*noise_az.raw is missing*"
}

test noise_garbled_run {
    set folder [noise_case garbled]
    set path [file join $folder noise_amp.raw]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {(Values:\n 0\t[^\n]+\n\t)[^\n]+} $text {\1 4e-0x}]
    close $channel
    fails {exec tclsh [file join $::root scripts noise_post.tcl] $folder} "*not a number*"
}

test noise_device_lost {
    set grid [noise_grid]
    set folder [noise_case lost]
    set run [noise::read_raw [file join $folder noise_amp.raw]]
    dict unset run onoise.m.xota.xin1.msky130_fd_pr__nfet_01v8_lvt
    fails {noise::shares $run} "*differs from the total*"
}

test noise_without_total {
    set folder [noise_case untotalled]
    set run [noise::read_raw [file join $folder noise_az.raw]]
    dict unset run onoise_spectrum
    write_noise_raw [file join $folder noise_az.raw] $run
    fails {noise::read_raw [file join $folder noise_az.raw]} "*no onoise_spectrum*"
}

test noise_scalars_garbled {
    set folder [noise_case scalars]
    set channel [open [file join $folder noise_run.txt] w]
    puts $channel "gain = 4\ntkelvin = 300\ncs_ff = 5e-13x\ncf_ff = 125\nctot_ff = 750"
    close $channel
    fails {noise::read_scalars [file join $folder noise_run.txt]} "*not a number*"
    set channel [open [file join $folder noise_run.txt] w]
    puts $channel "gain = 4\ntkelvin = 300\ncf_ff = 125\nctot_ff = 750"
    close $channel
    fails {noise::read_scalars [file join $folder noise_run.txt]} "*no cs_ff*"
}

test noise_device_names {
    near [string length [noise::device onoise.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5.1overf]] 0 0
    if {[noise::device onoise.m.xpixsig.xfollow.msky130_fd_pr__nfet_g5v0d10v5] ne "xpixsig.xfollow"} {
        error "follower not found"
    }
    if {[noise::device onoise_r.xbias.xres.rbody] ne "xbias.xres"} { error "kit resistor not found" }
    if {[noise::device onoise_rnsig] ne "rnsig"} { error "select stand-in not found" }
    if {[noise::device onoise_rnsig_thermal] ne ""} { error "a resistor's term taken as a device" }
    if {[noise::group xldsig.xdeg] ne "load" || [noise::group xpixref.xselect] ne "select"
            || [noise::group xota.xin1] ne "ota" || [noise::group xcaps_c.xazp] ne "ota"} {
        error "grouping is off"
    }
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
foreach path $temporary {
    file delete -force $path
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

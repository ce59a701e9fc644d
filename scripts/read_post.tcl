# ==============================================================================
# read_post.tcl -- figures of the channel read benches
# ==============================================================================
# Usage: tclsh scripts/read_post.tcl BENCH [FILE]
# BENCH is read_g4, read_g1, wake, wake_reads or cm; FILE defaults to BENCH.dat in
# $SIGNOFF_DIR. Prints "name = value" lines and exits 1 on any failure.

source [file join [file dirname [info script]] wave.tcl]

namespace eval read {}

# ------------------------------------------------------------------------------
# Read events
# ------------------------------------------------------------------------------
# First element of a sorted list of times greater than t, or error.
proc read::after {times t what} {
    foreach x $times {
        if {$x > $t} {return $x}
    }
    error "no $what after [format %.1f [expr {$t * 1e9}]] ns"
}

proc read::before {times t what} {
    set found {}
    foreach x $times {
        if {$x < $t} {set found $x}
    }
    if {$found eq {}} {
        error "no $what before [format %.1f [expr {$t * 1e9}]] ns"
    }
    return $found
}

# One dict a read, in time order. A read starts where the column switches close
# on the reset level (s_col rising with s_rst high) and is held from s_col
# falling.
proc read::events {data threshold} {
    set time [wave::column $data time]
    set out {}
    foreach t [wave::column $data v(outp)] n [wave::column $data v(outn)] {
        lappend out [expr {$t - $n}]
    }
    # The column switches also close in SEL, ahead of auto-zero; only AMP has
    # the pixel reset on with them.
    set col [wave::column $data v(xchan.s_col)]
    set rst [wave::column $data v(xchan.s_rst)]
    set amp {}
    foreach edge [wave::edges $time $col $threshold rise] {
        if {$edge + 1e-9 <= [lindex $time end] && [wave::at $time $rst [expr {$edge + 1e-9}]] > $threshold} {
            lappend amp $edge
        }
    }
    set hold [wave::edges $time $col $threshold fall]
    set azend [wave::edges $time [wave::column $data v(xchan.s_az)] $threshold fall]
    set sampled [wave::edges $time [wave::column $data v(xchan.az)] $threshold fall]
    set release [wave::edges $time $rst $threshold fall]
    set valid [wave::edges $time [wave::column $data v(valid)] $threshold rise]
    set validfall [wave::edges $time [wave::column $data v(valid)] $threshold fall]
    set rowfall [wave::edges $time [wave::column $data v(row)] $threshold fall]
    set colsig [wave::column $data v(col_sig)]
    set colref [wave::column $data v(col_ref)]
    set witness [read::has_witness $data]
    if {$witness} {
        set witsig [wave::column $data v(wit_sig)]
        set witref [wave::column $data v(wit_ref)]
    }
    set end [lindex $time end]

    set cuts [wave::edges $time [wave::column $data v(pd)] $threshold rise]

    set reads {}
    set cut 0
    foreach start $amp {
        set read [dict create start $start]
        dict set read azend [read::before $azend $start "auto-zero end"]
        dict set read sampled [read::before $sampled [dict get $read azend] "auto-zero switch opening"]
        dict set read hold [read::after $hold $start "hold start"]

        # a read whose amplify phase PD cuts gives no sample and is left out
        set inside 0
        foreach edge $cuts {
            if {$edge > $start && $edge < [dict get $read hold] + 1e-9} {
                set inside 1
            }
        }
        if {$inside} {
            incr cut
            continue
        }
        dict set read valid [read::after $valid $start "valid"]
        dict set read release [read::after $release [dict get $read hold] "pixel reset release"]
        set sample [expr {[dict get $read release] + 40e-9}]
        if {$sample > $end} {
            error "the run ends before the sample of the read at [format %.1f [expr {$start * 1e9}]] ns is held"
        }
        set drop [read::after [concat $validfall [list $end]] [dict get $read valid] "end of valid"]
        if {$drop < $sample} {
            error "valid falls at [format %.1f [expr {$drop * 1e9}]] ns, before the held sample is taken"
        }

        # the host may drop row only once valid has risen
        foreach fall $rowfall {
            if {$fall > [dict get $read azend] && $fall < [dict get $read valid]} {
                error "row fell at [format %.1f [expr {$fall * 1e9}]] ns, before valid"
            }
        }

        # Column steps, reset level minus the signal level 0.5 ns before the
        # auto-zero switches open, where bottom-plate sampling freezes the
        # summing-node charge. At the column switch's own edge the column
        # carries that switch's turn-off kick, which never reaches the sample.
        set az [expr {[dict get $read sampled] - 0.5e-9}]
        set reset [expr {[dict get $read hold] - 0.5e-9}]
        set stepsig [expr {[wave::at $time $colsig $reset] - [wave::at $time $colsig $az]}]
        set stepref [expr {[wave::at $time $colref $reset] - [wave::at $time $colref $az]}]
        dict set read input [expr {$stepsig - $stepref}]

        # The same steps on the undisturbed columns, and what the PGA's
        # switches and Cs leave on the column difference when it is sampled
        if {$witness} {
            set stepsig [expr {[wave::at $time $witsig $reset] - [wave::at $time $witsig $az]}]
            set stepref [expr {[wave::at $time $witref $reset] - [wave::at $time $witref $az]}]
            dict set read undisturbed [expr {$stepsig - $stepref}]
            dict set read residue [expr {[wave::at $time $colref $az] - [wave::at $time $colsig $az]
                                         - [wave::at $time $witref $az] + [wave::at $time $witsig $az]}]
        }

        # output at the amplify edge, at three tail points, held and released
        dict set read outaz [wave::at $time $out [expr {$start - 1e-9}]]
        set v1 [wave::at $time $out [expr {$start + 150e-9}]]
        set v2 [wave::at $time $out [expr {$start + 200e-9}]]
        set v3 [wave::at $time $out [expr {$start + 250e-9}]]
        set final [wave::final $v1 $v2 $v3]
        dict set read final $final
        dict set read step [expr {$final - [dict get $read outaz]}]
        dict set read held [wave::at $time $out [expr {[dict get $read release] - 1e-9}]]
        dict set read sample [wave::at $time $out $sample]
        dict set read move [expr {[dict get $read sample] - [dict get $read held]}]
        set band [expr {1e-3 * abs([dict get $read step])}]
        if {$band < 1e-4} {
            set band 1e-4
        }
        dict set read band $band
        dict set read settle [read::settle $time $out $start [dict get $read hold] $final $band $v1 $v2 $v3]
        lappend reads $read
    }
    return [list $time $out $reads $cut]
}

# Settling time against the extrapolated final value. Where the output is not
# in the band when hold freezes it, the time is carried on along the tail's own
# time constant, so a frozen error is reported rather than hidden.
proc read::settle {time out start hold final band v1 v2 v3} {
    if {![catch {wave::settle $time $out $start $hold $final $band} settle]} {
        return $settle
    }
    if {$v2 == $v1} {
        error "the amplify tail is flat but outside the settling band"
    }
    set ratio [expr {($v3 - $v2) / ($v2 - $v1)}]
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "the amplify tail rings or grows (ratio [format %.3g $ratio]), no settling time"
    }
    set tau [expr {-50e-9 / log($ratio)}]
    set last [expr {$hold - 1e-9}]
    set error [expr {abs([wave::at $time $out $last] - $final)}]
    return [expr {$last - $start + $tau * log($error / $band)}]
}

proc read::expect {reads count} {
    if {[llength $reads] != $count} {
        error "found [llength $reads] reads, expected $count"
    }
}

# The settle and wake reads must move the output 0.5 V within 5%.
proc read::check_step {step} {
    if {$step < 0.475 || $step > 0.525} {
        error "settling step [format %.4f $step] V lies outside 0.475 to 0.525 V"
    }
}

# Largest differential output between reads, from the end of each hold
# (valid falling) to the start of the next amplify phase, where the OTA must
# stay inside the full scale. The precharge clears the held sample within a
# few nanoseconds of valid falling, so the window opens 10 ns later, or the
# figure would be the held sample itself.
proc read::between {time out reads validfall} {
    if {[llength $reads] < 2} {
        error "fewer than two reads, nothing lies between them"
    }
    set worst 0.0
    foreach read [lrange $reads 0 end-1] next [lrange $reads 1 end] {
        set from [expr {[read::after $validfall [dict get $read valid] "end of hold"] + 10e-9}]
        set to [dict get $next start]
        if {$from >= $to} {
            error "the hold at [format %.1f [expr {[dict get $read hold] * 1e9}]] ns lasts into the next read"
        }
        lassign [wave::extremes $time $out $from $to] low high
        set worst [expr {max($worst, abs($low), abs($high))}]
    }
    return $worst
}

# Output common mode less the reference at time t
proc read::cm_error {data t} {
    set time [wave::column $data time]
    set outp [wave::at $time [wave::column $data v(outp)] $t]
    set outn [wave::at $time [wave::column $data v(outn)] $t]
    return [expr {($outp + $outn) / 2.0 - [wave::at $time [wave::column $data v(vcm)] $t]}]
}

# Whether the run carries the undisturbed columns; one of the two is an error.
proc read::has_witness {data} {
    set count [expr {[dict exists $data v(wit_sig)] + [dict exists $data v(wit_ref)]}]
    if {$count == 1} {
        error "only one of the undisturbed columns v(wit_sig) and v(wit_ref) is present"
    }
    return [expr {$count == 2}]
}

proc read::need_witness {data} {
    if {![read::has_witness $data]} {
        error "the undisturbed columns v(wit_sig) and v(wit_ref) are missing"
    }
}

# Largest kick residue of the column difference at the sampling instant, either sign
proc read::kick_residue {reads} {
    set worst 0.0
    foreach read $reads {
        set worst [expr {max($worst, abs([dict get $read residue]))}]
    }
    return $worst
}

proc read::slope {a b {key input}} {
    set dx [expr {[dict get $b $key] - [dict get $a $key]}]
    if {abs($dx) < 1e-3} {
        error "input steps differ by [format %.2g $dx] V, too little for a slope"
    }
    return [expr {([dict get $b sample] - [dict get $a sample]) / $dx}]
}

proc read::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Highest level of either column over the run
proc read::column_max {data} {
    set time [wave::column $data time]
    set colmax 0.0
    foreach name {v(col_sig) v(col_ref)} {
        lassign [wave::extremes $time [wave::column $data $name] [lindex $time 0] [lindex $time end]] low high
        set colmax [expr {max($colmax, $high)}]
    }
    return $colmax
}

# Largest movement of a held sample at the pixel reset release, either sign
proc read::hold_move {reads} {
    set move 0.0
    foreach read $reads {
        set move [expr {max($move, abs([dict get $read move]))}]
    }
    return $move
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# read_g4: dark, low, settle and full-scale reads at gain 4
# Gain and read error are judged against the undisturbed columns; the gain
# against the columns as sampled is printed beside it.
proc read::read_g4 {data threshold} {
    read::need_witness $data
    lassign [read::events $data $threshold] time out reads
    read::expect $reads 4
    lassign $reads dark low settle full
    read::check_step [dict get $settle step]
    set gain [read::slope $low $full undisturbed]
    set expected [expr {4.0 * ([dict get $full undisturbed] - [dict get $dark undisturbed])}]
    set error [expr {100.0 * abs(([dict get $full sample] - [dict get $dark sample]) / $expected - 1.0)}]
    set colmax [read::column_max $data]
    set move [read::hold_move $reads]
    read::say gain $gain
    read::say gain_sampled [read::slope $low $full]
    read::say fs_error_pct $error
    read::say kick_residue_mv [expr {[read::kick_residue $reads] * 1e3}]
    read::say settle_ns [expr {[dict get $settle settle] * 1e9}]
    read::say col_max_v $colmax
    read::say step_v [dict get $settle step]
    read::say sample_v [dict get $settle sample]
    read::say held_error_mv [expr {([dict get $settle held] - [dict get $settle final]) * 1e3}]
    read::say hold_move_mv [expr {$move * 1e3}]
    set validfall [wave::edges $time [wave::column $data v(valid)] $threshold fall]
    read::say between_max_v [read::between $time $out $reads $validfall]
}

# read_g1: a dark read on waking, then two lit reads at gain 1
proc read::read_g1 {data threshold} {
    read::need_witness $data
    lassign [read::events $data $threshold] time out reads
    read::expect $reads 3
    lassign $reads dark low high
    read::say gain [read::slope $low $high undisturbed]
    read::say gain_sampled [read::slope $low $high]
    read::say kick_residue_mv [expr {[read::kick_residue $reads] * 1e3}]
    read::say settle_ns [expr {[dict get $high settle] * 1e9}]
    read::say sample_v [dict get $high sample]
}

# Index of the first flag from which every later one is true, or error.
proc read::first_within {flags} {
    set first {}
    set index 0
    foreach flag $flags {
        if {!$flag} {
            set first {}
        } elseif {$first eq {}} {
            set first $index
        }
        incr index
    }
    if {$first eq {}} {
        error "the last read lies outside its band"
    }
    return $first
}

# wake and wake_reads: the read from PD release and the same read repeated
# until the circuit has converged. The converged values are those of the last
# held sample, and the last two reads must agree within 0.01 % of the sample
# and 0.1 mV of output CM. Each time runs from the PD release to the read from
# which every later read lies within its band of the converged values: the
# output settled into 0.1 % of the converged read's step around the converged
# sample before its hold, and held there, or the output CM within 1 mV at the
# held sample. The first read's errors are taken against the converged read,
# its column step against the converged column step.
proc read::wake_figures {data threshold} {
    lassign [read::events $data $threshold] time out reads
    if {[llength $reads] < 3} {
        error "found [llength $reads] reads, expected at least 3"
    }
    set release [lindex [wave::edges $time [wave::column $data v(pd)] $threshold fall] 0]
    if {$release eq {}} {
        error "pd is never released"
    }
    if {$release > [dict get [lindex $reads 0] start]} {
        error "pd is released after the first read starts"
    }
    set enable [lindex [wave::edges $time [wave::column $data v(xchan.en)] $threshold rise] 0]
    if {$enable eq {}} {
        error "the OTA is never enabled"
    }

    set cm {}
    set samples {}
    set inputs {}
    foreach read $reads {
        lappend cm [read::cm_error $data [expr {[dict get $read release] + 40e-9}]]
        lappend samples [dict get $read sample]
        lappend inputs [dict get $read input]
    }
    set last [lindex $reads end]
    set cmfinal [lindex $cm end]
    set final [lindex $samples end]
    set cmband 1e-3
    set band [expr {1e-3 * abs([dict get $last step])}]
    if {$band < 1e-4} {
        error "the converged read's step is [format %.4f [dict get $last step]] V, too small for a settling band"
    }

    set cmchange [expr {$cmfinal - [lindex $cm end-1]}]
    set change [expr {$final - [lindex $samples end-1]}]
    if {abs($cmchange) > 0.1 * $cmband} {
        error "the output CM moves [format %.3f [expr {$cmchange * 1e3}]] mV between the last two reads, not converged"
    }
    if {abs($change) > 1e-4 * abs($final)} {
        error "the sample moves [format %.4f [expr {$change * 1e3}]] mV between the last two reads, not converged"
    }

    # settled on the converged sample inside its own amplify phase
    set flags {}
    set settles {}
    foreach read $reads sample $samples {
        if {[catch {wave::settle $time $out [dict get $read start] [dict get $read hold] $final $band} settle]} {
            set settle {}
        }
        lappend settles $settle
        lappend flags [expr {$settle ne {} && abs($sample - $final) <= $band}]
    }
    set first [read::first_within $flags]
    set read [lindex $reads $first]
    set flags {}
    foreach value $cm {
        lappend flags [expr {abs($value - $cmfinal) <= $cmband}]
    }
    set firstcm [read::first_within $flags]
    set cmread [lindex $reads $firstcm]
    set wake [lindex $reads 0]

    set figures [dict create]
    dict set figures reads [llength $reads]
    dict set figures settle_ns [expr {([dict get $read start] + [lindex $settles $first] - $release) * 1e9}]
    dict set figures settle_read [expr {$first + 1}]
    dict set figures cm_settle_ns [expr {([dict get $cmread release] + 40e-9 - $release) * 1e9}]
    dict set figures cm_read [expr {$firstcm + 1}]
    dict set figures step_v [dict get $wake step]
    dict set figures sample_v [lindex $samples 0]
    dict set figures first_error_mv [expr {([lindex $samples 0] - $final) * 1e3}]
    dict set figures first_error_pct [expr {100.0 * abs([lindex $samples 0] - $final) / abs([dict get $wake step])}]
    dict set figures first_input_error_mv [expr {([lindex $inputs 0] - [lindex $inputs end]) * 1e3}]
    dict set figures first_cm_error_mv [expr {([lindex $cm 0] - $cmfinal) * 1e3}]
    dict set figures converged_v $final
    dict set figures cm_final_mv [expr {$cmfinal * 1e3}]
    dict set figures cm_at_enable_mv [expr {[read::cm_error $data $enable] * 1e3}]
    dict set figures cmfb_vbtail_mv [expr {([wave::at $time [wave::column $data v(xchan.cmfb)] $enable] - [wave::at $time [wave::column $data v(xchan.vbtail)] $enable]) * 1e3}]
    dict set figures last_change_mv [expr {$change * 1e3}]
    dict set figures cm_last_change_mv [expr {$cmchange * 1e3}]
    return $figures
}

proc read::wake {data threshold} {
    set figures [read::wake_figures $data $threshold]
    read::check_step [dict get $figures step_v]
    dict for {name value} $figures {
        read::say $name $value
    }
}

proc read::wake_reads {data threshold} {
    dict for {name value} [read::wake_figures $data $threshold] {
        read::say $name $value
    }
}

# wake_history: the wake read and the next, a read cut by PD, the same read
# after that wake and twice more, then a read from idle after the hold limit,
# all at gain 4. The read that PD cuts is left out by read::events. Each
# read's sample is judged against the converged sample of the sixth read, with
# which the fifth must agree within 0.01 %, in % of its own step. The channel
# error takes out 4 times the change of the undisturbed column step, which
# the pixel makes: the read from idle integrates the diodes' leakage for 2 us
# longer than a read from hold.
proc read::wake_history {data threshold} {
    read::need_witness $data
    lassign [read::events $data $threshold] time out reads cut
    if {$cut != 1} {
        error "PD cuts $cut reads, expected 1"
    }
    read::expect $reads 6
    set g4 [wave::column $data v(xchan.s_g4)]
    foreach read $reads {
        if {[wave::at $time $g4 [dict get $read start]] < $threshold} {
            error "read at [format %.1f [expr {[dict get $read start] * 1e9}]] ns is not at gain 4"
        }
    }
    lassign $reads first second resumed fifth converged idle
    set final [dict get $converged sample]
    if {abs([dict get $fifth sample] - $final) > 1e-4 * abs($final)} {
        error "the sample moves [format %.4f [expr {($final - [dict get $fifth sample]) * 1e3}]] mV between the last two hold reads, not converged"
    }
    foreach name {first resumed idle} read [list $first $resumed $idle] {
        set error [expr {[dict get $read sample] - $final}]
        set pixel [expr {[dict get $read undisturbed] - [dict get $converged undisturbed]}]
        set channel [expr {$error - 4.0 * $pixel}]
        read::say ${name}_error_mv [expr {$error * 1e3}]
        read::say ${name}_error_pct [expr {100.0 * abs($error) / abs([dict get $read step])}]
        read::say ${name}_input_error_mv [expr {([dict get $read input] - [dict get $converged input]) * 1e3}]
        read::say ${name}_pixel_error_mv [expr {$pixel * 1e3}]
        read::say ${name}_channel_error_pct [expr {100.0 * abs($channel) / abs([dict get $read step])}]
    }
    read::say converged_v $final
}

# cm: a full-scale read at gain 1, then at gain 4, each held until valid falls
proc read::cm {data threshold} {
    lassign [read::events $data $threshold] time out reads
    read::expect $reads 2
    set outp [wave::column $data v(outp)]
    set outn [wave::column $data v(outn)]
    set vcm [wave::column $data v(vcm)]
    set g4 [wave::column $data v(xchan.s_g4)]
    set validfall [wave::edges $time [wave::column $data v(valid)] $threshold fall]
    foreach read $reads expected {0 1} name {error_g1_mv error_g4_mv} span {hold_g1_us hold_g4_us} {
        set gain [expr {[wave::at $time $g4 [dict get $read start]] > $threshold}]
        if {$gain != $expected} {
            error "read at [format %.1f [expr {[dict get $read start] * 1e9}]] ns has the wrong gain"
        }
        set t0 [dict get $read valid]
        set t1 [read::after $validfall $t0 "end of hold"]
        set worst 0.0
        foreach t $time p $outp n $outn r $vcm {
            if {$t < $t0} continue
            if {$t > $t1} break
            set worst [expr {max($worst, abs(($p + $n) / 2.0 - $r))}]
        }
        read::say $name [expr {$worst * 1e3}]
        read::say $span [expr {($t1 - $t0) * 1e6}]
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc read::main {argv} {
    global env
    set bench [lindex $argv 0]
    if {$bench ni {read_g4 read_g1 wake wake_reads wake_history cm}} {
        error "usage: read_post.tcl read_g4|read_g1|wake|wake_reads|wake_history|cm \[FILE\]"
    }
    if {[llength $argv] > 1} {
        set path [lindex $argv 1]
    } else {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set and no file was given"
        }
        set path [file join $env(SIGNOFF_DIR) $bench.dat]
    }
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
    read::$bench [wave::load $path] $threshold
}

if {[info script] eq $::argv0} {
    if {[catch {read::main $argv} message]} {
        puts stderr "read_post: $message"
        exit 1
    }
}

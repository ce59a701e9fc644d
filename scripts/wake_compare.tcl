# ==============================================================================
# wake_compare.tcl -- wake with and without the CMFB precharge
# ==============================================================================
# Usage: tclsh scripts/wake_compare.tcl [-out DIR] [-report]
# -report writes the table again from the last runs.

source [file join [file dirname [info script]] read_post.tcl]
source [file join [file dirname [info script]] crossings.tcl]

namespace eval compare {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable patch    tests/compare/conventional_cmfb.patch
    variable config   sweeps/wake_reads.toml
    variable bench    wake_reads
    variable corners  {tt ss ff}
    variable circuits {precharged conventional}
    variable jobs     2
    variable running  0
}

# ------------------------------------------------------------------------------
# Project copy with the conventional CMFB
# ------------------------------------------------------------------------------
# Tracked files as they stand in the tree, so that an uncommitted change is
# compared too, then the patch and the build that the wake bench needs.
proc compare::copy {folder} {
    variable root
    variable patch
    file delete -force $folder
    file mkdir $folder
    foreach path [split [string trim [exec git -C $root ls-files]] "\n"] {
        if {![file exists [file join $root $path]]} continue
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    exec patch -p1 -s -d $folder -i [file join $root $patch] >@ stdout 2>@ stderr
    exec make -s -C $folder all >@ stdout 2>@ stderr
}

# ------------------------------------------------------------------------------
# Runs, two at a time
# ------------------------------------------------------------------------------
proc compare::start {folder command log} {
    variable running
    set here [pwd]
    cd $folder
    set pipe [open |[concat $command [list 2>@1]] r]
    cd $here
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list compare::collect $pipe $log]
    incr running
}

proc compare::collect {pipe log} {
    variable running
    variable output
    append output($log) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set channel [open $log w]
    puts -nonewline $channel $output($log)
    puts $channel "exit $status"
    close $channel
    unset output($log)
    incr running -1
}

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
# Seconds of a SPICE time such as 1.2u.
proc compare::seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnum]?)s?$} $text -> value unit]} {
        error "'$text' is no SPICE time"
    }
    if {$unit ne {}} {
        set value [expr {$value * [dict get $scale [string tolower $unit]]}]
    }
    return $value
}

# Stop time of the deck's transient.
proc compare::window {} {
    variable root
    variable bench
    set channel [open [file join $root benches $bench.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)} $text -> stop]} {
        error "benches/$bench.sp has no tran line"
    }
    return [compare::seconds $stop]
}

# A dict of one run: status (exit of signoff sim), figures (as
# read::wake_figures gives them) and failed (why the run counts as
# failed, or empty).
proc compare::read_run {folder log corner vdd stop} {
    variable bench
    set result [dict create status {} figures {} failed {}]
    if {![file readable $log]} {
        dict set result failed "no log, the run has not finished"
        return $result
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^exit (\d+)$} $text -> status]} {
        dict set result failed "the log has no exit status"
        return $result
    }
    dict set result status $status
    set path [file join $folder spec $bench $corner $bench.dat]
    if {[catch {wave::load $path} data]} {
        dict set result failed $data
        return $result
    }
    set end [lindex [dict get $data time] end]
    if {$end < $stop - 1e-9} {
        dict set result failed "the run ends at [format %.1f [expr {$end * 1e9}]] ns, short of the deck's [format %.1f [expr {$stop * 1e9}]] ns"
        return $result
    }
    if {[catch {read::wake_figures $data [expr {$vdd / 2.0}]} figures]} {
        dict set result failed $figures
        return $result
    }
    dict set result figures $figures
    if {$status ne "0"} {
        dict set result failed "signoff sim exited with $status"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
proc compare::cell {run name format} {
    if {[dict get $run failed] ne {}} {
        return "no run"
    }
    return [format $format [dict get $run figures $name]]
}

proc compare::reached {run name read} {
    if {[dict get $run failed] ne {}} {
        return "no run"
    }
    return [format "%.1f (read %d)" [dict get $run figures $name] [dict get $run figures $read]]
}

proc compare::ratio {conventional precharged name} {
    foreach run [list $conventional $precharged] {
        if {[dict get $run failed] ne {}} {
            return "none"
        }
    }
    return [format %.3f [expr {[dict get $conventional figures $name] / [dict get $precharged figures $name]}]]
}

# results: circuit -> corner -> run. Returns the table's lines, its notes,
# whether a run failed, and the largest change between the last two reads of
# any run, CM and sample, in mV.
proc compare::table {results corners} {
    set lines {}
    lappend lines "| Corner | Circuit | CM within 1 mV (ns) | Sample within 0.1% (ns) | First read CM error (mV) | First read sample error (mV) | First read column step error (mV) | Final CM less vcm (mV) | Final sample (V) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set notes {}
    set failed 0
    set cmchange 0.0
    set change 0.0
    foreach corner $corners {
        foreach circuit {precharged conventional} {
            set run [dict get $results $circuit $corner]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $corner $circuit \
                [compare::reached $run cm_settle_ns cm_read] [compare::reached $run settle_ns settle_read] \
                [compare::cell $run first_cm_error_mv %.2f] [compare::cell $run first_error_mv %.3f] \
                [compare::cell $run first_input_error_mv %.3f] \
                [compare::cell $run cm_final_mv %.2f] [compare::cell $run converged_v %.4f]]
            if {[dict get $run failed] ne {}} {
                lappend notes "- The $circuit circuit at $corner failed: [dict get $run failed]."
                set failed 1
                continue
            }
            set cmchange [expr {max($cmchange, abs([dict get $run figures cm_last_change_mv]))}]
            set change [expr {max($change, abs([dict get $run figures last_change_mv]))}]
        }
        lappend lines [format "| %s | ratio conventional / precharged | %s | %s | | | | | |" $corner \
            [compare::ratio [dict get $results conventional $corner] [dict get $results precharged $corner] cm_settle_ns] \
            [compare::ratio [dict get $results conventional $corner] [dict get $results precharged $corner] settle_ns]]
    }
    return [list $lines $notes $failed [list $cmchange $change]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc compare::main {argv} {
    variable root
    variable patch
    variable config
    variable bench
    variable corners
    variable circuits
    variable jobs
    variable running

    set out build/wake_compare
    set run 1
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -out     { set argv [lassign $argv out] }
            -report  { set run 0 }
            default  { error "unknown option $option" }
        }
    }
    cd $root
    set out [file normalize $out]
    set copy $out/conventional_project

    set supply {}
    foreach entry [crossings::entries signoff/oricol.limits.toml corner] {
        dict set supply [dict get $entry name] [dict get $entry vdd]
    }
    foreach corner $corners {
        if {![dict exists $supply $corner]} {
            error "corner $corner is not in signoff/oricol.limits.toml"
        }
    }

    if {$run} {
        file delete -force $out/runs
        file mkdir $out/runs
        set start [clock seconds]
        compare::copy $copy
        foreach corner $corners {
            foreach circuit $circuits {
                while {$running >= $jobs} {vwait compare::running}
                set folder [expr {$circuit eq "precharged" ? $root : $copy}]
                compare::start $folder [list signoff sim $config $bench --corner $corner \
                    -j 1 --out $out/runs/$circuit-$corner] $out/runs/$circuit-$corner.log
            }
        }
        while {$running > 0} {vwait compare::running}
        set commit [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne {}} {
            append commit " with uncommitted changes"
        }
        set channel [open $out/runs/wall w]
        puts $channel [list [expr {[clock seconds] - $start}] $jobs $commit]
        close $channel
    }
    if {![file readable $out/runs/wall]} {
        error "$out holds no finished run"
    }
    set channel [open $out/runs/wall r]
    lassign [read $channel] wall used commit
    close $channel

    set stop [compare::window]
    set results {}
    foreach corner $corners {
        foreach circuit $circuits {
            dict set results $circuit $corner [compare::read_run $out/runs/$circuit-$corner \
                $out/runs/$circuit-$corner.log $corner [dict get $supply $corner] $stop]
        }
    }
    lassign [compare::table $results $corners] lines notes failed changes

    set text {}
    set reads {}
    foreach circuit $circuits {
        foreach corner $corners {
            set result [dict get $results $circuit $corner]
            if {[dict get $result failed] eq {}} {
                lappend reads [dict get $result figures reads]
            }
        }
    }
    set reads [lsort -unique -integer $reads]
    lappend text "# Wake with and without the CMFB precharge" ""
    lappend text "The `$bench` bench ($config) was run with `signoff sim` at each corner on commit $commit\
        (`make wake-compare`), on the extracted core, in $wall s on $used jobs. It wakes as `wake` does and\
        repeats the same lit gain-4 read back to back, [join $reads {, }] reads in all. The conventional\
        circuit is the same project with `$patch` applied, whose CMFB precharge switches are held open." ""
    lappend text "Final values are those of the last read's held sample. Times run from the PD release to the\
        held sample of the first read whose output CM stays within 1 mV of the final CM in every later read,\
        and to the point where the first read whose sample stays within 0.1% of the final sample, as every\
        later read's does, settled into that band around the final sample inside its own amplify phase.\
        The band is 0.1% of the last read's step. The first read's errors are taken\
        against the final values, and its column step error is the differential column step that it\
        sampled less the last read's." ""
    lassign $changes cmchange change
    lappend text "The last two reads of every finished run differ by at most [format %.4f $cmchange] mV in CM\
        and [format %.4f $change] mV in the sample." ""
    lappend text "The times of each corner and circuit are given below." ""
    lappend text {*}$lines
    if {[llength $notes]} {
        lappend text "" {*}$notes
    }
    set channel [open $out/table.md w]
    puts $channel [join $text "\n"]
    close $channel
    puts [join $text "\n"]
    return $failed
}

if {[info script] eq $::argv0} {
    if {[catch {compare::main $argv} status]} {
        puts stderr "wake_compare: $status"
        exit 1
    }
    exit $status
}

# ==============================================================================
# plots.tcl -- datasheet plots from their own simulations
# ==============================================================================
# Usage: tclsh scripts/plots.tcl [-out DIR] [-report] [-only PLOT]
# -report draws the plots again from the last runs, and -only PLOT (read_g4_settle,
# wake, cm_hold or loop_gain) runs and draws that plot alone.

source [file join [file dirname [info script]] wake_compare.tcl]

namespace eval plots {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable compare build/wake_compare/runs
    variable corners {tt ss ff}
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run: name, plot it feeds, folder it starts in (root or copy),
# configuration, benches, corner.
proc plots::runs {} {
    variable corners
    set runs {}
    foreach corner $corners {
        lappend runs [list read_g4-$corner read_g4_settle root signoff/oricol.toml read_g4 $corner]
    }
    lappend runs [list wake-precharged wake root sweeps/wake_reads.toml wake_reads tt]
    lappend runs [list wake-conventional wake copy sweeps/wake_reads.toml wake_reads tt]
    lappend runs [list cm cm_hold root signoff/oricol.toml cm tt]
    lappend runs [list loop loop_gain root signoff/oricol.toml {loop_dm loop_cm} tt]
    return $runs
}

# Commit of the tree, marked when tracked files differ from it.
proc plots::commit {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne {}} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# The wake comparison's tt runs stand in for the two wake runs when both
# finished with their data.
proc plots::reuse_wake {out} {
    variable compare
    if {![file readable $compare/wall]} {
        return 0
    }
    set channel [open $compare/wall r]
    lassign [read $channel] wall jobs commit
    close $channel
    foreach circuit {precharged conventional} {
        set log $compare/$circuit-tt.log
        if {![file readable $compare/$circuit-tt/spec/wake_reads/tt/wake_reads.dat] || ![file readable $log]} {
            return 0
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^exit 0$} $text]} {
            return 0
        }
    }
    foreach circuit {precharged conventional} {
        set folder $out/runs/wake-$circuit/spec/wake_reads/tt
        file delete -force $out/runs/wake-$circuit
        file mkdir $folder
        file copy $compare/$circuit-tt/spec/wake_reads/tt/wake_reads.dat $folder/wake_reads.dat
        file copy -force $compare/$circuit-tt.log $out/runs/wake-$circuit.log
        plots::note $out wake-$circuit "$commit (make wake-compare)"
    }
    return 1
}

proc plots::note {out name commit} {
    set channel [open $out/runs/$name.commit w]
    puts $channel $commit
    close $channel
}

# Exit status of a run from its log, and its commit, or an error.
proc plots::finished {out name} {
    set log $out/runs/$name.log
    if {![file readable $log] || ![file readable $out/runs/$name.commit]} {
        error "the run $name has not finished"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^exit (\d+)$} $text -> status]} {
        error "the log of $name has no exit status"
    }
    set channel [open $out/runs/$name.commit r]
    set commit [string trim [read $channel]]
    close $channel
    return [list $status $commit]
}

# ------------------------------------------------------------------------------
# Data for gnuplot
# ------------------------------------------------------------------------------
proc plots::write {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::supply {corner} {
    variable root
    foreach entry [crossings::entries [file join $root signoff oricol.limits.toml] corner] {
        if {[dict get $entry name] eq $corner} {
            return [dict get $entry vdd]
        }
    }
    error "corner $corner is not in signoff/oricol.limits.toml"
}

# outp - outn of the settling read (the third), in amplify
proc plots::read_g4 {path corner target} {
    set data [wave::load $path]
    lassign [read::events $data [expr {[plots::supply $corner] / 2.0}]] time out reads
    read::expect $reads 4
    set read [lindex $reads 2]
    set start [dict get $read start]
    set hold [dict get $read hold]
    set rows {}
    foreach t $time v $out {
        if {$t < $start - 10e-9 || $t > $hold} continue
        lappend rows [list [format %.3f [expr {($t - $start) * 1e9}]] [format %.6f $v]]
    }
    plots::write $target "time from amplify (ns), outp - outn (V)" $rows
}

# outp - outn and output CM less vcm from the PD release
proc plots::wake {path target} {
    set data [wave::load $path]
    set time [wave::column $data time]
    set release [lindex [wave::edges $time [wave::column $data v(pd)] [expr {[plots::supply tt] / 2.0}] fall] 0]
    if {$release eq {}} {
        error "pd is never released in $path"
    }
    set rows {}
    foreach t $time p [wave::column $data v(outp)] n [wave::column $data v(outn)] r [wave::column $data v(vcm)] {
        if {$t < $release} continue
        lappend rows [list [format %.3f [expr {($t - $release) * 1e9}]] [format %.6f [expr {$p - $n}]] \
            [format %.4f [expr {(($p + $n) / 2.0 - $r) * 1e3}]]]
    }
    plots::write $target "time from PD release (ns), outp - outn (V), output CM less vcm (mV)" $rows
}

# output CM less vcm through each hold, from valid rising to valid falling
proc plots::cm {path targets} {
    set data [wave::load $path]
    set threshold [expr {[plots::supply tt] / 2.0}]
    set time [wave::column $data time]
    set valid [wave::column $data v(valid)]
    set rises [wave::edges $time $valid $threshold rise]
    set falls [wave::edges $time $valid $threshold fall]
    if {[llength $rises] != 2 || [llength $falls] != 2} {
        error "$path holds [llength $rises] holds, expected 2"
    }
    foreach start $rises end $falls target $targets {
        set rows {}
        foreach t $time p [wave::column $data v(outp)] n [wave::column $data v(outn)] r [wave::column $data v(vcm)] {
            if {$t < $start || $t > $end} continue
            lappend rows [list [format %.5f [expr {($t - $start) * 1e6}]] [format %.4f [expr {(($p + $n) / 2.0 - $r) * 1e3}]]]
        }
        plots::write $target "time from valid rising (us), output CM less vcm (mV)" $rows
    }
}

# loop gain in dB and phase in degrees against frequency
proc plots::loop {path target} {
    set data [wave::load $path]
    set rows {}
    foreach f [wave::column $data frequency] db [wave::column $data loop_db] phase [wave::column $data loop_ph] {
        lappend rows [list $f $db $phase]
    }
    plots::write $target "frequency (Hz), loop gain (dB), phase (deg)" $rows
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
proc plots::draw {script png data run} {
    exec gnuplot -e "data='$data'; output='$png'; run='$run'" $script >@ stdout 2>@ stderr
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot made no $png"
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc plots::main {argv} {
    variable root
    variable corners

    set out build/plots
    set run 1
    set chosen {read_g4_settle wake cm_hold loop_gain}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -out     { set argv [lassign $argv out] }
            -report  { set run 0 }
            -only    {
                set argv [lassign $argv chosen]
                if {$chosen ni {read_g4_settle wake cm_hold loop_gain}} {
                    error "no plot named '$chosen'"
                }
            }
            default  { error "unknown option $option" }
        }
    }
    cd $root
    set out [file normalize $out]
    if {[catch {exec gnuplot --version} version]} {
        error "gnuplot is missing: $version"
    }
    set runs {}
    foreach entry [plots::runs] {
        if {[lindex $entry 1] in $chosen} {
            lappend runs $entry
        }
    }

    if {$run} {
        foreach entry $runs {
            file delete -force $out/runs/[lindex $entry 0] $out/runs/[lindex $entry 0].log $out/runs/[lindex $entry 0].commit
        }
        file delete -force $out/data
        file mkdir $out/runs
        set reused [expr {"wake" in $chosen && [plots::reuse_wake $out]}]
        set commit [plots::commit]
        foreach entry $runs {
            lassign $entry name plot start config benches corner
            if {$reused && [string match wake-* $name]} continue
            set folder $root
            if {$start eq "copy"} {
                set folder $out/conventional_project
                compare::copy $folder
            }
            while {$compare::running >= 2} {vwait compare::running}
            compare::start $folder [list signoff sim $config {*}$benches --corner $corner --samples 0 \
                -j 1 --out $out/runs/$name] $out/runs/$name.log
            plots::note $out $name $commit
        }
        while {$compare::running > 0} {vwait compare::running}
    }

    # every run must have finished
    set commits {}
    foreach entry $runs {
        set name [lindex $entry 0]
        lassign [plots::finished $out $name] status commit
        if {$status ne "0"} {
            error "signoff sim exited with $status in the run $name, see $out/runs/$name.log"
        }
        dict set commits $name $commit
    }

    file mkdir $out/data
    set drawn {}
    if {"read_g4_settle" in $chosen} {
        foreach corner $corners {
            plots::read_g4 $out/runs/read_g4-$corner/spec/read_g4/$corner/read_g4.dat $corner $out/data/read_g4_$corner.dat
        }
        plots::draw doc/plots/read_g4_settle.gp doc/read_g4_settle.png $out/data \
            "signoff sim read_g4 at tt, ss, ff, commit [dict get $commits read_g4-tt], extracted core"
        lappend drawn doc/read_g4_settle.png
    }
    if {"wake" in $chosen} {
        foreach circuit {precharged conventional} {
            plots::wake $out/runs/wake-$circuit/spec/wake_reads/tt/wake_reads.dat $out/data/wake_$circuit.dat
        }
        plots::draw doc/plots/wake.gp doc/wake.png $out/data \
            "signoff sim wake_reads at tt, commit [dict get $commits wake-precharged], extracted core"
        lappend drawn doc/wake.png
    }
    if {"cm_hold" in $chosen} {
        plots::cm $out/runs/cm/spec/cm/tt/cm.dat [list $out/data/cm_g1.dat $out/data/cm_g4.dat]
        plots::draw doc/plots/cm_hold.gp doc/cm_hold.png $out/data \
            "signoff sim cm at tt, commit [dict get $commits cm], extracted core"
        lappend drawn doc/cm_hold.png
    }
    if {"loop_gain" in $chosen} {
        foreach bench {loop_dm loop_cm} {
            plots::loop $out/runs/loop/spec/$bench/tt/$bench.dat $out/data/$bench.dat
        }
        plots::draw doc/plots/loop_gain.gp doc/loop_gain.png $out/data \
            "signoff sim loop_dm loop_cm at tt, commit [dict get $commits loop], schematic"
        lappend drawn doc/loop_gain.png
    }
    puts "plots: [join $drawn { }]"
    return 0
}

if {[info script] eq $::argv0} {
    if {[catch {plots::main $argv} status]} {
        puts stderr "plots: $status"
        exit 1
    }
    exit $status
}

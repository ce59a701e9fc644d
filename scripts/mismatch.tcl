# ==============================================================================
# mismatch.tcl -- output common mode spread over mismatch samples
# ==============================================================================
# Usage: tclsh scripts/mismatch.tcl [-j JOBS] [-samples N] [-out DIR] [-schematic]
#        [-corners "ss sf_low_cold"] [-report]
# -report writes the table again from the last runs.

source [file join [file dirname [info script]] crossings.tcl]

namespace eval mismatch {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable config  sweeps/mismatch.toml
    variable corners {ss ff sf_low_cold fs_low_cold}
    variable figures {cm.error_g1_mv cm.error_g4_mv}
    variable limit   40.0
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
# Mean, sample standard deviation, largest value with its sample and mean plus
# three sigma of a dict from sample number to value.
proc mismatch::stats {samples} {
    set count [dict size $samples]
    if {$count < 2} {
        error "$count samples, too few for a spread"
    }
    set sum 0.0
    set worst {}
    dict for {sample value} $samples {
        if {![regexp $crossings::number $value]} {
            error "sample $sample has no number but '$value'"
        }
        set sum [expr {$sum + $value}]
        if {$worst eq {} || $value > [dict get $samples $worst]} {
            set worst $sample
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    dict for {sample value} $samples {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        worst [dict get $samples $worst] sample $worst high [expr {$mean + 3.0 * $sigma}]]
}

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
# A configuration and every file that it includes, in the order read. Paths
# are relative to the project's root.
proc mismatch::configuration_files {path {root .}} {
    set full [file join $root $path]
    if {![file readable $full]} {
        error "configuration $path is missing"
    }
    set channel [open $full r]
    set text [read $channel]
    close $channel
    set included {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} break
        if {[regexp {^include\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> value]} {
            if {![regexp {^\[(.*)\]$} $value -> value]} {
                set value [list $value]
            } else {
                set value [split $value ","]
            }
            foreach item $value {
                set item [string trim $item]
                if {![regexp {^"([^"]+)"$} $item -> name]} {
                    error "$path: include entry '$item' is not a quoted path"
                }
                lappend included $name
            }
        }
    }
    set files [list $path]
    foreach name $included {
        foreach file [mismatch::configuration_files $name $root] {
            if {$file ni $files} {
                lappend files $file
            }
        }
    }
    return $files
}

# Rows of the configuration that draw samples of a figure.
proc mismatch::sampled_rows {paths figure} {
    set rows {}
    foreach path $paths {
        foreach entry [crossings::entries $path spec] {
            if {[dict exists $entry samples] && [dict get $entry figure] eq $figure} {
                lappend rows [dict get $entry name]
            }
        }
    }
    return $rows
}

# Sample values of the given rows at a corner, from signoff's values.csv
# (row,where,value,unit,netlist, where "CORNER sample N").
proc mismatch::samples {path rows corner} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "$path: '$line' has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value
        if {$row ni $rows || ![regexp "^$corner sample (\\d+)\$" $where -> sample]} continue
        if {![regexp $crossings::number $value]} {
            error "$path: sample $sample of $row is '$value', not a number"
        }
        if {[dict exists $result $sample] && [dict get $result $sample] != $value} {
            error "$path: sample $sample of $row is given twice"
        }
        dict set result $sample $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
proc mismatch::table {results limit} {
    set lines {}
    lappend lines "| Figure | Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample | Mean + 3 sigma (mV) | Verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set failed 0
    foreach {key stats} $results {
        lassign $key figure corner
        if {[dict exists $stats error]} {
            lappend lines "| `$figure` | $corner | | | | | | | [dict get $stats error] |"
            set failed 1
            continue
        }
        set verdict met
        if {[dict get $stats high] >= $limit} {
            set verdict "**missed**"
            set failed 1
        }
        lappend lines [format "| `%s` | %s | %d | %.2f | %.2f | %.2f | %s | %.2f | %s |" $figure $corner \
            [dict get $stats count] [dict get $stats mean] [dict get $stats sigma] \
            [dict get $stats worst] [dict get $stats sample] [dict get $stats high] $verdict]
    }
    return [list $lines $failed]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc mismatch::main {argv} {
    variable root
    variable config
    variable corners
    variable figures
    variable limit

    set jobs 4
    set count 30
    set out build/mismatch
    set netlist {}
    set run $corners
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -j          { set argv [lassign $argv jobs] }
            -samples    { set argv [lassign $argv count] }
            -out        { set argv [lassign $argv out] }
            -corners    { set argv [lassign $argv run] }
            -schematic  { set netlist --schematic }
            -report     { set run {} }
            default     { error "unknown option $option" }
        }
    }
    foreach {name value} [list -j $jobs -samples $count] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name needs a positive count, not '$value'"
        }
    }
    foreach corner $run {
        if {$corner ni $corners} {
            error "corner $corner is not one of $corners"
        }
    }
    cd $root
    file mkdir $out

    # one run a corner, each drawing every sample with its -j cores; each
    # leaves a note of how it ran, so -report can write the table again
    set drawn "the extracted layout where there is one"
    if {$netlist ne {}} {
        set drawn "the schematics"
    }
    foreach corner $run {
        file delete -force $out/$corner $out/$corner.run
        set log $out/$corner.log
        set start [clock seconds]
        set status [catch {exec signoff sim $config cm --corner $corner \
            --samples $count -j $jobs --out $out/$corner {*}$netlist >& $log}]
        puts "mismatch: cm at $corner with $count samples, exit $status, log $log"
        set commit [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne {}} {
            append commit " with uncommitted changes"
        }
        set channel [open $out/$corner.run w]
        puts $channel [list [expr {[clock seconds] - $start}] $jobs $commit $drawn $count]
        close $channel
    }

    set paths [mismatch::configuration_files $config]
    set results {}
    set notes {}
    foreach corner $corners {
        if {[file readable $out/$corner.run]} {
            set channel [open $out/$corner.run r]
            lassign [read $channel] wall used commit drawn drawn_count
            close $channel
            lappend notes "At $corner the run drew $drawn_count samples on commit $commit, on $drawn, in $wall s on $used jobs."
        } else {
            set drawn_count $count
            lappend notes "At $corner no run has finished."
        }
        foreach figure $figures {
            set rows [mismatch::sampled_rows $paths $figure]
            if {[llength $rows] == 0} {
                set stats [dict create error "no row draws samples of it"]
            } elseif {[catch {mismatch::samples $out/$corner/spec/values.csv $rows $corner} samples]} {
                set stats [dict create error $samples]
            } elseif {[dict size $samples] != $drawn_count} {
                set stats [dict create error "[dict size $samples] of $drawn_count samples gave a value"]
            } else {
                set stats [mismatch::stats $samples]
            }
            lappend results [list $figure $corner] $stats
        }
    }
    lassign [mismatch::table $results $limit] lines failed

    set text {}
    lappend text "# Output common mode under mismatch" ""
    lappend text "The `cm` bench was run with mismatch samples at each corner. [join $notes { }]"
    lappend text "The table gives the spread of each figure, and the verdict holds mean + 3 sigma under $limit mV." ""
    lappend text {*}$lines
    set channel [open $out/table.md w]
    puts $channel [join $text "\n"]
    close $channel
    puts [join $text "\n"]
    return $failed
}

if {[info script] eq $::argv0} {
    if {[catch {mismatch::main $argv} status]} {
        puts stderr "mismatch: $status"
        exit 1
    }
    exit $status
}

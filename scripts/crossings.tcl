# ==============================================================================
# crossings.tcl -- channel benches at crossings of the corners
# ==============================================================================
# Usage: tclsh scripts/crossings.tcl [-j JOBS] [-out DIR] [-schematic] [-report]
# -report writes the table again from the logs of the last run.

namespace eval crossings {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable config sweeps/crossings.toml
    variable wanted {switch phase_driver bias_start loop_dm loop_cm ota_gain read_g4 wake cm}
    variable running 0
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
# Tables of one array kind ([[KIND]]) in a TOML file, each a dict of its plain
# keys. Strings lose their quotes; an inline table is kept as written.
proc crossings::entries {path kind} {
    if {![file readable $path]} {
        error "configuration $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set result {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]} $line -> name]} {
            if {$inside} {lappend result $current}
            set inside [expr {$name eq $kind}]
            set current {}
        } elseif {[string match {\[*} $line]} {
            if {$inside} {lappend result $current}
            set inside 0
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    if {$inside} {lappend result $current}
    return $result
}

# Row name to figure, over the configuration and the files it includes.
proc crossings::figures_of_rows {paths} {
    set rows {}
    foreach path $paths {
        foreach entry [crossings::entries $path spec] {
            dict set rows [dict get $entry name] [dict get $entry figure]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Output of one signoff sim run
# ------------------------------------------------------------------------------
# Returns a dict: figures (name value ..., in printed order), error (the
# reason where the run printed no figures) and rows (name {status detail}).
proc crossings::parse {text bench corner} {
    variable number
    set result [dict create figures {} error {} rows {}]
    set summary 0
    foreach line [split $text "\n"] {
        if {[string first "$bench $corner: " $line] == 0} {
            set rest [string range $line [string length "$bench $corner: "] end]
            set summary 1
            set pairs [split $rest ","]
            set figures {}
            foreach pair $pairs {
                # a figure printed more than once shows as a range, low..high
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                        || !([regexp $number $value] || ([regexp {^(\S+)\.\.(\S+)$} $value -> low high]
                        && [regexp $number $low] && [regexp $number $high]))} {
                    set figures {}
                    break
                }
                lappend figures $name $value
            }
            if {[llength $figures] == 0} {
                dict set result error $rest
            } else {
                dict set result figures $figures
            }
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name status detail]} {
            dict set result rows $name [list $status $detail]
        }
    }
    if {!$summary} {
        dict set result error "no result line for $bench at $corner"
    }
    return $result
}

# Limit of a row as printed, such as "at most 5".
proc crossings::limit {detail} {
    if {[regexp {\(((?:at least|at most)[^)]*)\)} $detail -> limit]} {
        return $limit
    }
    return {}
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# results: dict corner -> bench -> parsed run. rows: row name -> figure.
proc crossings::table {results corners benches rows} {
    set lines {}
    set header "| Figure | Limit |"
    set rule "|---|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---|"
    }
    lappend lines $header $rule
    set notes {}
    foreach bench $benches {
        # figures in the order the runs print them
        set names {}
        foreach corner $corners {
            if {![dict exists $results $corner $bench]} continue
            foreach {name value} [dict get $results $corner $bench figures] {
                if {$name ni $names} {lappend names $name}
            }
        }
        foreach name $names {
            set figure $bench.$name
            set limits {}
            set line "| `$figure` |"
            foreach corner $corners {
                set run [dict get $results $corner $bench]
                foreach {row entry} [dict get $run rows] {
                    if {[dict exists $rows $row] && [dict get $rows $row] eq $figure} {
                        set limit [crossings::limit [lindex $entry 1]]
                        if {$limit ne {} && $limit ni $limits} {lappend limits $limit}
                    }
                }
            }
            append line " [join $limits {; }] |"
            foreach corner $corners {
                set run [dict get $results $corner $bench]
                set figures [dict get $run figures]
                if {[dict exists $figures $name]} {
                    set cell [dict get $figures $name]
                    # A row with its own temperature or supply also runs
                    # off the crossing ("at ss_hot temp=85 vdd=1.62"), and
                    # its miss there is not the crossing's.
                    foreach {row entry} [dict get $run rows] {
                        if {[dict exists $rows $row] && [dict get $rows $row] eq $figure
                                && [string match "missed*" [lindex $entry 0]]
                                && [string match "* at $corner" [lindex $entry 1]]} {
                            set cell "**$cell** miss"
                            break
                        }
                    }
                } elseif {[dict get $run error] ne {}} {
                    set cell "no run"
                } else {
                    set cell "-"
                }
                append line " $cell |"
            }
            lappend lines $line
        }
        foreach corner $corners {
            set run [dict get $results $corner $bench]
            if {[dict get $run error] ne {}} {
                lappend notes "- `$bench` at $corner gave no figures: [dict get $run error]"
            }
        }
    }
    return [list $lines $notes]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc crossings::start {command log} {
    variable running
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list crossings::collect $pipe $log]
    incr running
}

proc crossings::collect {pipe log} {
    variable running
    variable output
    append output($log) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    set channel [open $log w]
    puts -nonewline $channel $output($log)
    close $channel
    unset output($log)
    incr running -1
}

proc crossings::main {argv} {
    variable root
    variable config
    variable wanted
    variable running

    set jobs 3
    set out build/crossings
    set run 1
    set netlist {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -j          { set argv [lassign $argv jobs] }
            -out        { set argv [lassign $argv out] }
            -schematic  { set netlist --schematic }
            -report     { set run 0 }
            default     { error "unknown option $option" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-j needs a positive count, not '$jobs'"
    }
    cd $root

    # benches present in the sign-off configuration, corners of the copy
    set present {}
    foreach entry [crossings::entries signoff/oricol.toml bench] {
        lappend present [dict get $entry name]
    }
    set benches {}
    foreach bench $wanted {
        if {$bench in $present} {
            lappend benches $bench
        } else {
            puts "crossings: $bench is not a bench of signoff/oricol.toml, left out"
        }
    }
    set corners {}
    set described {}
    foreach entry [crossings::entries $config corner] {
        set name [dict get $entry name]
        lappend corners $name
        set passives nominal
        if {[dict exists $entry res]} {
            set passives "[dict get $entry res] R, [dict get $entry cap] C"
        }
        set vddpix {}
        if {[dict exists $entry params]} {
            regexp {vddpix\s*=\s*([0-9.]+)} [dict get $entry params] -> vddpix
        }
        lappend described [format "| %s | %s | %s | %s | %s | %s |" $name [dict get $entry process] \
            [dict get $entry vdd] [dict get $entry temp] $passives $vddpix]
    }
    if {[llength $corners] == 0} {
        error "$config holds no corners"
    }

    # one run a bench and crossing, each in its own folder
    if {$run} {
        file delete -force $out
        file mkdir $out/runs
        set start [clock seconds]
        foreach corner $corners {
            foreach bench $benches {
                while {$running >= $jobs} {vwait crossings::running}
                set folder $out/runs/$corner-$bench
                crossings::start [list signoff sim $config $bench --corner $corner --samples 0 \
                    -j 1 --out $folder {*}$netlist] $folder.log
            }
        }
        while {$running > 0} {vwait crossings::running}
        set commit [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne {}} {
            append commit " with uncommitted changes"
        }
        set drawn "the extracted layout where there is one"
        if {$netlist ne {}} {
            set drawn "the schematics"
        }
        set channel [open $out/runs/wall w]
        puts $channel [list [expr {[clock seconds] - $start}] $jobs $commit $drawn]
        close $channel
    }
    if {![file readable $out/runs/wall]} {
        error "$out holds no finished run"
    }
    set channel [open $out/runs/wall r]
    lassign [read $channel] wall jobs commit drawn
    close $channel

    set results {}
    foreach corner $corners {
        foreach bench $benches {
            if {![file readable $out/runs/$corner-$bench.log]} {
                error "the log of $bench at $corner is missing"
            }
            set channel [open $out/runs/$corner-$bench.log r]
            set text [read $channel]
            close $channel
            dict set results $corner $bench [crossings::parse $text $bench $corner]
        }
    }
    set rows [crossings::figures_of_rows {signoff/oricol.toml signoff/oricol.limits.toml}]
    lassign [crossings::table $results $corners $benches $rows] lines notes

    set text {}
    lappend text "# Crossings" ""
    lappend text "Each bench was run once at each crossing on commit $commit, on $drawn, in $wall s on $jobs jobs." ""
    lappend text "The crossings are given in the table below." ""
    lappend text "| Crossing | Process | vdd (V) | Temperature (C) | Passives | vddpix (V) |" "|---|---|---|---|---|---|"
    lappend text {*}$described ""
    lappend text "Every figure is given below, and a missed row is marked in bold." ""
    lappend text {*}$lines
    if {[llength $notes]} {
        lappend text "" {*}$notes
    }
    set channel [open $out/table.md w]
    puts $channel [join $text "\n"]
    close $channel
    puts [join $text "\n"]
    return [expr {[llength $notes] > 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {crossings::main $argv} status]} {
        puts stderr "crossings: $status"
        exit 1
    }
    exit $status
}

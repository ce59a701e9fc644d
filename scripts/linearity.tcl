# ==============================================================================
# linearity.tcl -- channel transfer from the model, against transistor reads
# ==============================================================================
# Usage: tclsh scripts/linearity.tcl [-out DIR] [-schematic] [-report]
# -report writes the table and the plot again from the last runs.

source [file join [file dirname [info script]] read_post.tcl]

namespace eval linearity {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable bench  build/linearity.vvp
    variable config sweeps/linearity.toml
    variable levels 64

    # logic threshold of the transistor run, half the tt supply
    variable threshold 0.9
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # differential output span of a full-scale read, V
    variable span 1.0
}

# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
# The sweep: every level from dark to full scale at gain 4, then at gain 1.
proc linearity::sweep_schedule {levels} {
    set reads {}
    foreach gain {4 1} {
        for {set k 0} {$k < $levels} {incr k} {
            lappend reads [list $gain [expr {double($k) / ($levels - 1)}]]
        }
    }
    return $reads
}

proc linearity::write_schedule {path reads} {
    set channel [open $path w]
    foreach read $reads {
        lassign $read gain fraction
        puts $channel [format "%d %.9f" $gain $fraction]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
# The model bench's output as a dict: full_g4 and full_g1 (fC), pulse (ns)
# and reads, a list of dicts (gain, charge in fC, input and sample in V) from
# the dark wake read on.
proc linearity::parse_model {text} {
    variable number
    set result [dict create reads {}]
    set count {}
    set row 0
    foreach line [split [string trim $text] "\n"] {
        incr row
        if {[regexp {^(full_scale_g4_fc|full_scale_g1_fc|pulse_ns) = (\S+)$} $line -> name value]} {
            if {![regexp $number $value]} {
                error "model line $row: '$value' is not a number"
            }
            dict set result [dict get {full_scale_g4_fc full_g4 full_scale_g1_fc full_g1 pulse_ns pulse} $name] $value
        } elseif {[regexp {^read (\d+) gain (\d) charge_fc (\S+) input_v (\S+) sample_v (\S+)$} $line -> index gain charge input sample]} {
            foreach value [list $charge $input $sample] {
                if {![regexp $number $value]} {
                    error "model line $row: '$value' is not a number"
                }
            }
            if {$index != [llength [dict get $result reads]]} {
                error "model line $row: read $index out of order"
            }
            if {$gain ni {1 4}} {
                error "model line $row: gain $gain"
            }
            dict lappend result reads [dict create gain $gain charge $charge input $input sample $sample]
        } elseif {[regexp {^reads = (\d+)$} $line -> count]} {
        } else {
            error "model line $row is not understood: '$line'"
        }
    }
    foreach name {full_g4 full_g1 pulse} {
        if {![dict exists $result $name]} {
            error "the model printed no $name"
        }
    }
    if {$count eq {}} {
        error "the model run did not finish its reads"
    }
    if {[llength [dict get $result reads]] != $count + 1} {
        error "the model printed [llength [dict get $result reads]] reads, expected $count and the wake read"
    }
    return $result
}

proc linearity::run_model {bench schedule output} {
    if {![file readable $bench]} {
        error "$bench is missing, make builds it"
    }
    if {[catch {exec vvp -n $bench +schedule=$schedule 2>@1} text]} {
        error "the model run failed: $text"
    }
    set channel [open $output w]
    puts $channel $text
    close $channel
    return [linearity::parse_model $text]
}

# The reads after the wake read, checked against the schedule's gains.
proc linearity::scheduled {run reads} {
    set results [lrange [dict get $run reads] 1 end]
    if {[llength $results] != [llength $reads]} {
        error "the model gave [llength $results] reads, the schedule holds [llength $reads]"
    }
    foreach result $results read $reads {
        if {[dict get $result gain] != [lindex $read 0]} {
            error "a read at gain [lindex $read 0] came out at gain [dict get $result gain]"
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# Fit and deviation
# ------------------------------------------------------------------------------
# Least-squares line through the points, as a list of slope and intercept.
proc linearity::fit {xs ys} {
    variable number
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "$count abscissae against [llength $ys] values"
    }
    if {$count < 3} {
        error "$count points, too few for a line and its deviation"
    }
    foreach value [concat $xs $ys] {
        if {![regexp $number $value]} {
            error "'$value' is not a number"
        }
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0.0} {
        error "every point lies at one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Deviation from the line of largest magnitude, with its sign, and its index.
proc linearity::deviation {xs ys line} {
    lassign $line slope intercept
    set worst 0.0
    set at {}
    set index 0
    foreach x $xs y $ys {
        set residual [expr {$y - ($slope * $x + $intercept)}]
        if {$at eq {} || abs($residual) > abs($worst)} {
            set worst $residual
            set at $index
        }
        incr index
    }
    return [list $worst $at]
}

# Transfer of the reads at one gain: slope in V per fC and its largest
# deviation, and the same against the column difference.
proc linearity::transfer {reads gain} {
    variable span
    set charges {}
    set inputs {}
    set samples {}
    foreach read $reads {
        if {[dict get $read gain] != $gain} continue
        lappend charges [dict get $read charge]
        lappend inputs [dict get $read input]
        lappend samples [dict get $read sample]
    }
    set line [linearity::fit $charges $samples]
    lassign [linearity::deviation $charges $samples $line] worst at
    set column [linearity::fit $inputs $samples]
    lassign [linearity::deviation $inputs $samples $column] column_worst column_at
    return [dict create count [llength $charges] \
        slope [lindex $line 0] intercept [lindex $line 1] \
        deviation $worst percent [expr {100.0 * $worst / $span}] at [lindex $charges $at] \
        column_gain [lindex $column 0] column_intercept [lindex $column 1] \
        column_deviation $column_worst \
        column_at [lindex $charges $column_at] \
        dark [lindex $samples 0] full [lindex $samples end]]
}

# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
# Photocharge of each read, in fC, as the deck's measures print them in the
# run's log (charge1_fc = 1.234e+00).
proc linearity::deck_charges {text} {
    variable number
    set charges [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*charge(\d+)_fc\s*=\s*(\S+)} $line -> index value]} {
            if {![regexp $number $value]} {
                error "charge$index: '$value' is not a number"
            }
            dict set charges $index $value
        }
    }
    set result {}
    for {set index 1} {$index <= [dict size $charges]} {incr index} {
        if {![dict exists $charges $index]} {
            error "the log prints no charge$index"
        }
        lappend result [dict get $charges $index]
    }
    if {$result eq {}} {
        error "the log prints no charges"
    }
    return $result
}

# Reads of the transistor run after the wake read: gain, column difference
# and held sample, taken as the read benches take them.
proc linearity::deck_reads {data threshold} {
    lassign [read::events $data $threshold] time out reads
    set gate [wave::column $data v(xchan.s_g4)]
    set result {}
    foreach read [lrange $reads 1 end] {
        set gain [expr {[wave::at $time $gate [dict get $read release]] > $threshold ? 4 : 1}]
        lappend result [dict create gain $gain input [dict get $read input] sample [dict get $read sample]]
    }
    return $result
}

# The model schedule of the same reads, as fractions of the model's full scale.
proc linearity::same_pulses {model reads charges} {
    if {[llength $reads] != [llength $charges]} {
        error "the transistor run holds [llength $reads] reads after the wake read and [llength $charges] charges"
    }
    set schedule {}
    foreach read $reads charge $charges {
        set gain [dict get $read gain]
        set full [dict get $model full_g$gain]
        lappend schedule [list $gain [expr {$charge / $full}]]
    }
    return $schedule
}

# One row a read: gain, charge, the two samples and their difference. The
# model must have been given the deck's charges.
proc linearity::comparison {model_reads deck_reads charges} {
    set rows {}
    foreach model $model_reads deck $deck_reads charge $charges {
        if {abs([dict get $model charge] - $charge) > 1e-5 * max(1.0, abs($charge))} {
            error "the model read [dict get $model charge] fC where the deck gave $charge fC"
        }
        lappend rows [dict create gain [dict get $deck gain] charge $charge \
            model [dict get $model sample] transistors [dict get $deck sample] \
            difference [expr {[dict get $model sample] - [dict get $deck sample]}] \
            model_input [dict get $model input] deck_input [dict get $deck input]]
    }
    return $rows
}

# Slope in V per fC of the transistor reads at each gain, and the largest
# deviation from that line.
proc linearity::deck_fit {rows} {
    set result [dict create]
    foreach gain {4 1} {
        set charges {}
        set samples {}
        foreach row $rows {
            if {[dict get $row gain] != $gain} continue
            lappend charges [dict get $row charge]
            lappend samples [dict get $row transistors]
        }
        set line [linearity::fit $charges $samples]
        dict set result $gain [list [lindex $line 0] [lindex [linearity::deviation $charges $samples $line] 0]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------
proc linearity::table {path sweep transfers rows label} {
    set lines {}
    lappend lines "# Channel linearity" ""
    lappend lines "The model reads [dict get $sweep levels] light levels at each gain, each a photocurrent pulse of\
        [format %.0f [dict get $sweep pulse]] ns from dark to full scale, through the sequencer RTL.\
        Full scale is [format %.4f [dict get $sweep full_g4]] fC at gain 4 and\
        [format %.4f [dict get $sweep full_g1]] fC at gain 1 ([dict get $sweep parameters] parameters,\
        commit [dict get $sweep commit]). Each deviation is the largest from the least-squares line\
        through the samples, against photocharge or against column difference, and its percentage is\
        of the 1 V differential full scale." ""
    lappend lines "| Gain | Reads | V per fC | Column-referred gain | Dark sample (V) | Full-scale sample (V) | Deviation (mV) | Deviation (% of full scale) | At charge (fC) | Deviation against column difference (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach gain {4 1} {
        set t [dict get $transfers $gain]
        lappend lines [format "| %d | %d | %.5f | %.4f | %.4f | %.4f | %.2f | %.3f | %.3f | %.4f |" \
            $gain [dict get $t count] [dict get $t slope] [dict get $t column_gain] \
            [dict get $t dark] [dict get $t full] [expr {[dict get $t deviation] * 1e3}] \
            [dict get $t percent] [dict get $t at] [expr {[dict get $t column_deviation] * 1e3}]]
    }
    set deck [linearity::deck_fit $rows]
    lassign [dict get $deck 4] slope4 worst4
    lassign [dict get $deck 1] slope1 worst1
    lappend lines "" "The model is compared below with the transistors ($label, tt) at the same pulses.\
        A line through the transistor reads gives [format %.5f $slope4] V per fC at gain 4 and\
        [format %.5f $slope1] V per fC at gain 1, with largest deviations of [format %.2f [expr {$worst4 * 1e3}]]\
        and [format %.2f [expr {$worst1 * 1e3}]] mV over those few reads. The last column takes the\
        model's column-referred line at the transistor's column difference, which leaves out the pixel." ""
    lappend lines "| Gain | Charge (fC) | Model column (V) | Transistor column (V) | Model sample (V) | Transistor sample (V) | Model - transistors (mV) | Model at the transistor column - transistors (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set t [dict get $transfers [dict get $row gain]]
        set column [expr {[dict get $t column_gain] * [dict get $row deck_input] + [dict get $t column_intercept]}]
        lappend lines [format "| %d | %.4f | %.5f | %.5f | %.5f | %.5f | %.2f | %.2f |" \
            [dict get $row gain] [dict get $row charge] [dict get $row model_input] \
            [dict get $row deck_input] [dict get $row model] [dict get $row transistors] \
            [expr {[dict get $row difference] * 1e3}] \
            [expr {($column - [dict get $row transistors]) * 1e3}]]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $lines
}

# Plot data: charge, sample and deviation from the line (mV), a file a gain,
# and the transistor samples.
proc linearity::plot_data {folder reads transfers rows} {
    foreach gain {4 1} {
        set t [dict get $transfers $gain]
        set channel [open [file join $folder model_g$gain.dat] w]
        puts $channel "# charge (fC), outp - outn (V), deviation from the line (mV)"
        foreach read $reads {
            if {[dict get $read gain] != $gain} continue
            set line [expr {[dict get $t slope] * [dict get $read charge] + [dict get $t intercept]}]
            puts $channel [format "%.6f %.7f %.4f" [dict get $read charge] [dict get $read sample] \
                [expr {([dict get $read sample] - $line) * 1e3}]]
        }
        close $channel
        set channel [open [file join $folder transistors_g$gain.dat] w]
        puts $channel "# charge (fC), outp - outn (V)"
        foreach row $rows {
            if {[dict get $row gain] != $gain} continue
            puts $channel [format "%.6f %.7f" [dict get $row charge] [dict get $row transistors]]
        }
        close $channel
    }
}

proc linearity::draw {script png data run} {
    exec gnuplot -e "data='$data'; output='$png'; run='$run'" $script >@ stdout 2>@ stderr
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot made no $png"
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc linearity::commit {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne {}} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Whether the parameters file is provisional or generated, from its header.
proc linearity::parameters {{path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root model model_params.svh]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set header {}
    foreach line [split $text "\n"] {
        if {![string match "//*" $line]} {
            break
        }
        append header $line "\n"
    }
    foreach word {provisional generated} {
        if {[string match -nocase "*$word*" $header]} {
            return $word
        }
    }
    error "the header of model/model_params.svh says neither provisional nor generated"
}

proc linearity::main {argv} {
    variable root
    variable bench
    variable config
    variable levels
    variable threshold

    set out build/linearity
    set run 1
    set schematic 0
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -out       { set argv [lassign $argv out] }
            -schematic { set schematic 1 }
            -report    { set run 0 }
            default    { error "unknown option $option" }
        }
    }
    cd $root
    set out [file normalize $out]
    file mkdir $out
    # model sweep
    set reads [linearity::sweep_schedule $levels]
    linearity::write_schedule $out/sweep.txt $reads
    if {$run} {
        set channel [open $out/commit w]
        puts $channel [linearity::commit]
        puts $channel [linearity::parameters]
        puts $channel [expr {$schematic ? "schematic" : "extracted core"}]
        close $channel
        set model [linearity::run_model $bench $out/sweep.txt $out/model_sweep.log]
    } else {
        set channel [open $out/model_sweep.log r]
        set model [linearity::parse_model [read $channel]]
        close $channel
    }
    set channel [open $out/commit r]
    lassign [split [string trim [read $channel]] "\n"] commit parameters label
    close $channel
    set swept [linearity::scheduled $model $reads]
    set transfers [dict create]
    foreach gain {4 1} {
        dict set transfers $gain [linearity::transfer $swept $gain]
    }

    # transistor reads at the model's full scale
    set folder $out/transistors
    if {$run} {
        set command [list signoff sim $config linearity --corner tt --samples 0 -j 1 --out $folder \
            --at full_scale_g4=[dict get $model full_g4]e-15 --at full_scale_g1=[dict get $model full_g1]e-15]
        if {$schematic} {
            lappend command --schematic
        }
        set status [catch {exec {*}$command 2>@1} text]
        set channel [open $out/transistors.log w]
        puts $channel $text
        close $channel
        if {$status} {
            error "signoff sim failed, see $out/transistors.log"
        }
    }
    set runs [glob -nocomplain -type d $folder/spec/linearity/tt*]
    if {[llength $runs] != 1} {
        error "found [llength $runs] transistor runs in $folder/spec/linearity, expected 1"
    }
    set log [file join [lindex $runs 0] run.log]
    if {![file readable $log]} {
        error "$log is missing"
    }
    set channel [open $log r]
    set charges [linearity::deck_charges [read $channel]]
    close $channel
    set data [wave::load [file join [lindex $runs 0] linearity.dat]]
    set deck [linearity::deck_reads $data $threshold]

    # model at the deck's pulses
    set schedule [linearity::same_pulses $model $deck $charges]
    linearity::write_schedule $out/same_pulses.txt $schedule
    if {$run} {
        set again [linearity::run_model $bench $out/same_pulses.txt $out/model_same_pulses.log]
    } else {
        set channel [open $out/model_same_pulses.log r]
        set again [linearity::parse_model [read $channel]]
        close $channel
    }
    set rows [linearity::comparison [linearity::scheduled $again $schedule] $deck $charges]

    # records
    dict set model levels $levels
    dict set model commit $commit
    dict set model parameters $parameters
    set lines [linearity::table $out/table.md $model $transfers $rows $label]
    file mkdir $out/data
    linearity::plot_data $out/data $swept $transfers $rows
    linearity::draw doc/plots/linearity.gp $out/linearity.png $out/data \
        "make linearity, commit $commit, model ($parameters parameters) and $label at tt"
    puts [join $lines "\n"]
    puts "linearity: $out/table.md $out/linearity.png"
    return 0
}

if {[info script] eq $::argv0} {
    if {[catch {linearity::main $argv} status]} {
        puts stderr "linearity: $status"
        exit 1
    }
    exit $status
}

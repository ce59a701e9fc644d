# ==============================================================================
# wave.tcl -- waveform reading and measurement procedures
# ==============================================================================

namespace eval wave {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# one header line of names, then one line of numbers a time point. Returns a
# dict from each name (the first is the scale) to its list of values.
proc wave::load {path} {
    if {![file readable $path]} {
        error "wave file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "wave file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    if {[llength [lsort -unique $names]] != $count} {
        error "wave file $path repeats a column name"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "wave file $path line $row has [llength $fields] fields, expected $count"
        }
        set i 0
        foreach value $fields {
            if {![regexp $number $value]} {
                error "wave file $path line $row: '$value' is not a number"
            }
            lappend column($i) $value
            incr i
        }
    }
    set result [dict create]
    set i 0
    foreach name $names {
        dict set result $name $column($i)
        incr i
    }
    set time $column(0)
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "wave file $path: time runs backwards at line [expr {$i + 2}]"
        }
    }
    return $result
}

# Returns the named column, failing when it is absent.
proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "waveform '$name' is missing; present: [dict keys $data]"
    }
    return [dict get $data $name]
}

# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------
# Linear interpolation of values at time t.
proc wave::at {time values t} {
    set last [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which values cross threshold in the given direction (rise or fall).
proc wave::edges {time values threshold direction} {
    if {$direction ni {rise fall}} {
        error "edge direction must be rise or fall, not '$direction'"
    }
    set result {}
    set previous [lindex $values 0]
    set tprevious [lindex $time 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $threshold && $v >= $threshold}]
        set down [expr {$previous > $threshold && $v <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$tprevious + ($threshold - $previous) * ($t - $tprevious) / ($v - $previous)}]
        }
        set previous $v
        set tprevious $t
    }
    return $result
}

# Largest and smallest value over a window, both ends included.
proc wave::extremes {time values t0 t1} {
    set high [wave::at $time $values $t0]
    set low $high
    foreach t $time v $values {
        if {$t < $t0} continue
        if {$t > $t1} break
        if {$v > $high} {set high $v}
        if {$v < $low} {set low $v}
    }
    set end [wave::at $time $values $t1]
    if {$end > $high} {set high $end}
    if {$end < $low} {set low $end}
    return [list $low $high]
}

# Largest absolute deviation from a reference over a window.
proc wave::deviation {time values reference t0 t1} {
    lassign [wave::extremes $time $values $t0 $t1] low high
    return [expr {max(abs($high - $reference), abs($low - $reference))}]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
# Final value of a single-pole tail from three samples equally spaced in time
# (Aitken's extrapolation). A tail already flat to within a microvolt is its
# own final value.
proc wave::final {v1 v2 v3} {
    set curvature [expr {$v1 + $v3 - 2.0 * $v2}]
    if {abs($curvature) < 1e-6} {
        return $v3
    }
    return [expr {$v3 - ($v3 - $v2) * ($v3 - $v2) / $curvature}]
}

# Time after t0 at which values last lie outside final +- band, searched up to
# t1. Returns 0 when they never leave the band.
proc wave::settle {time values t0 t1 final band} {
    if {$band <= 0} {
        error "settling band must be positive"
    }
    set last $t0
    set inside 1
    set previous [wave::at $time $values $t0]
    set tprevious $t0
    foreach t $time v $values {
        if {$t <= $t0} continue
        if {$t > $t1} break
        set out [expr {abs($v - $final) > $band}]
        if {$out} {
            set last $t
            set inside 0
        } elseif {!$inside} {
            # entry into the band, interpolated on the edge of the side it
            # came from
            set edge [expr {$previous > $final ? $final + $band : $final - $band}]
            if {$v != $previous} {
                set last [expr {$tprevious + ($edge - $previous) * ($t - $tprevious) / ($v - $previous)}]
            }
            set inside 1
        }
        set previous $v
        set tprevious $t
    }
    if {!$inside} {
        error "waveform has not settled by [expr {$t1 * 1e9}] ns"
    }
    return [expr {$last - $t0}]
}

# ==============================================================================
# make_cases.tcl -- writes the synthetic waveforms in tests/cases
# ==============================================================================
# Usage: tclsh tests/make_cases.tcl. The files it writes are generated; they
# are committed so that a change to them shows in review.

set here [file dirname [info script]]
set cases [file join $here cases]
file mkdir $cases

proc write_case {path header rows} {
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.7e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Single-pole step: 0.5 V, tau 30 ns, starting at 10 ns
# ------------------------------------------------------------------------------
set rows {}
for {set i 0} {$i <= 800} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set v [expr {$t < 10e-9 ? 0.0 : 0.5 * (1.0 - exp(-($t - 10e-9) / 30e-9))}]
    lappend rows [list $t $v]
}
write_case [file join $cases step_tau30.dat] {time v(out)} $rows

# ------------------------------------------------------------------------------
# Peaks: a high peak then a deeper dip, and the reverse
# ------------------------------------------------------------------------------
foreach {name first second} {peak_then_dip 0.3 -0.5 dip_then_peak -0.3 0.5} {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i * 1e-9}]
        set v 0.9
        if {$i == 30} {set v [expr {0.9 + $first}]}
        if {$i == 70} {set v [expr {0.9 + $second}]}
        lappend rows [list $t $v]
    }
    write_case [file join $cases $name.dat] {time v(x)} $rows
}

# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------
set channel [open [file join $cases garbled_number.dat] w]
puts $channel " time  v(out)"
puts $channel " 0.0e+00  0.0e+00"
puts $channel " 1.0e-09  nan"
puts $channel " 2.0e-09  1.0e+00"
close $channel
set channel [open [file join $cases short_line.dat] w]
puts $channel " time  v(out)"
puts $channel " 0.0e+00  0.0e+00"
puts $channel " 1.0e-09"
puts $channel " 2.0e-09  1.0e+00"
close $channel
set channel [open [file join $cases backwards.dat] w]
puts $channel " time  v(out)"
puts $channel " 0.0e+00  0.0e+00"
puts $channel " 2.0e-09  1.0e+00"
puts $channel " 1.0e-09  1.0e+00"
close $channel

# ------------------------------------------------------------------------------
# A gain-4 read bench: four reads with known column steps and outputs
# ------------------------------------------------------------------------------
# Each read: SEL closes the column switches from a - 200 ns, auto-zero ends
# at a, amplify from s to h (300 ns), reset released at h + 50 ns, valid from h
# until the next auto-zero. Signal column steps
# (reset minus signal level) are 0, 0.06, 0.2375 and 0.245 V; the dark column
# steps 0. The output settles with tau 30 ns to gain * input - 0.45 V, gain
# 3.98, and the dark read carries 2 mV of offset. In the frozen case the
# settling read has tau 45 ns and is held at 300 ns, 0.16% short of its final
# value: its true 0.1% settling time is 45 ns x ln(1000) = 310.8 ns.
set vdd 1.8
set gain 3.98
set inputs {0.0 0.06 0.2375 0.245}
set starts {}
for {set k 0} {$k < 4} {incr k} {
    lappend starts [expr {1000e-9 + $k * 750e-9}]
}
foreach {name slow} {read_g4_known.dat 30e-9 read_g4_frozen.dat 45e-9} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 2e-9}]
        set az 0.0; set col 0.0; set rst 0.0; set valid 0.0; set colgate 0.0
        set colsig 1.2; set colref 1.2
        set out 0.0
        set pd [expr {$t < 100e-9 ? $vdd : 0.0}]
        set row [expr {$t < 100e-9 ? $vdd : 0.0}]
        set k 0
        foreach s $starts input $inputs {
            set a [expr {$s - 100e-9}]
            set h [expr {$s + 300e-9}]
            set r [expr {$h + 50e-9}]
            set next [expr {$s + 750e-9}]
            if {$t >= $a - 100e-9 && $t < $a} {set az $vdd}
            if {$t >= $a - 100e-9 && $t < $a - 2e-9} {set colgate $vdd}
            if {$t >= $s && $t < $h} {set col $vdd; set colgate $vdd}
            # SEL: column switches closed ahead of auto-zero, pixel reset off
            if {$t >= $a - 200e-9 && $t < $a - 100e-9} {set col $vdd; set colgate $vdd}
            if {$t >= $a && $t < $r} {set rst $vdd}
            if {$t >= $h && $t < $next - 200e-9} {set valid $vdd}
            if {$t >= $a - 300e-9 && $t < $h + 20e-9} {set row $vdd}
            # signal column: signal level until the reset, reset level after
            if {$t >= $a - 200e-9 && $t < $next - 400e-9} {
                set colsig [expr {$t < $a + 10e-9 ? 1.2 - $input : 1.2}]
            }
            # the settling read (third) takes the case's time constant and
            # freezes at hold, as a held sample does
            set tau [expr {$k == 2 ? $slow : 30e-9}]
            set target [expr {$gain * $input - 0.45 + ($input == 0.0 ? 0.002 : 0.0)}]
            if {$t >= $s && $t < $next - 200e-9} {
                set te [expr {min($t, $h) - $s}]
                set out [expr {$target * (1.0 - exp(-$te / $tau))}]
            }
            incr k
        }
        set outp [expr {0.9 + $out / 2.0}]
        set outn [expr {0.9 - $out / 2.0}]
        lappend rows [list $t $outp $outn $colsig $colref 0.9 $valid $row $pd $az $col $rst 0.0 $colgate]
    }
    write_case [file join $cases $name] \
        {time v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.col)} $rows
}

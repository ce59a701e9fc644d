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
# at a (its switch gate falls at a - 6 ns), amplify from s to h (300 ns), reset
# released at h + 50 ns, valid from h until the next auto-zero. From a - 2 ns
# the signal column carries a kick of a tenth of its step, as a column
# switch's turn-off would give after the sample, which must not be read. Signal column steps
# (reset minus signal level) are 0, 0.06, 0.2375 and 0.245 V; the dark column
# steps 0. The output settles with tau 30 ns to gain * input - 0.45 V, gain
# 3.98, and the dark read carries 2 mV of offset. In the frozen case the
# settling read has tau 45 ns and is held at 300 ns, 0.16% short of its final
# value: its true 0.1% settling time is 45 ns x ln(1000) = 310.8 ns.
# After valid falls the held sample decays with tau 2 ns, and between reads
# the output leaves zero twice for 10 ns, 50 ns after valid falls: +0.3 V after the first read and -0.35 V after the third in the known
# case, -0.3 V and +0.35 V in the frozen case.
# The ref_high and sig_high cases are the known case with the columns peaking
# for 10 ns, 110 ns into the second hold, at 1.30 and 1.45 V (ref_high) or
# 1.45 and 1.30 V (sig_high), so each column holds the maximum in one case.
# Their held samples move 10 ns after the pixel reset release, by -0.4 mV in
# the first read and +0.15 mV in the last (ref_high), or the reverse.
# The undisturbed columns v(wit_sig) and v(wit_ref) carry the reset level and,
# on the signal column, a signal step 1% larger than the channel's column
# shows at the sample, so the gain against them is 3.98 / 1.01 and each read's
# kick residue is -1% of its step (-2.45 mV worst, in the last read). In the
# ref_high case v(wit_ref) also lies 3 mV low through the first read's signal
# level, so its worst residue is +3 mV, in the first read.
set vdd 1.8
set gain 3.98
set inputs {0.0 0.06 0.2375 0.245}
set starts {}
for {set k 0} {$k < 4} {incr k} {
    lappend starts [expr {1000e-9 + $k * 750e-9}]
}
foreach {name slow excursions peaks moves refdip} {
    read_g4_known.dat    30e-9 {0.3 0.0 -0.35}  {}           {0.0 0.0 0.0 0.0}         0.0
    read_g4_frozen.dat   45e-9 {-0.3 0.0 0.35}  {}           {0.0 0.0 0.0 0.0}         0.0
    read_g4_ref_high.dat 30e-9 {0.3 0.0 -0.35}  {1.30 1.45}  {-0.4e-3 0.0 0.0 0.15e-3} 3e-3
    read_g4_sig_high.dat 30e-9 {0.3 0.0 -0.35}  {1.45 1.30}  {0.15e-3 0.0 0.0 -0.4e-3} 0.0
} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 2e-9}]
        set az 0.0; set col 0.0; set rst 0.0; set valid 0.0; set azgate 0.0
        set colsig 1.2; set colref 1.2
        set witsig 1.2; set witref 1.2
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
            if {$t >= $a - 100e-9 && $t < $a - 6e-9} {set azgate $vdd}
            if {$t >= $s && $t < $h} {set col $vdd}
            # SEL: column switches closed ahead of auto-zero, pixel reset off
            if {$t >= $a - 200e-9 && $t < $a - 100e-9} {set col $vdd}
            if {$t >= $a && $t < $r} {set rst $vdd}
            if {$t >= $h && $t < $next - 200e-9} {set valid $vdd}
            if {$t >= $a - 300e-9 && $t < $h + 20e-9} {set row $vdd}
            # signal column: signal level until the reset, reset level after
            if {$t >= $a - 200e-9 && $t < $next - 400e-9} {
                set colsig [expr {$t < $a + 10e-9 ? 1.2 - $input : 1.2}]
                set witsig [expr {$t < $a + 10e-9 ? 1.2 - 1.01 * $input : 1.2}]
                if {$k == 0 && $t < $a + 10e-9} {
                    set witref [expr {1.2 - $refdip}]
                }
            }
            # the column switch's turn-off kick, after the sample is taken
            if {$t >= $a - 2e-9 && $t < $a + 10e-9} {
                set colsig [expr {$colsig + 0.1 * $input}]
            }
            # the settling read (third) takes the case's time constant and
            # freezes at hold, as a held sample does
            set tau [expr {$k == 2 ? $slow : 30e-9}]
            set target [expr {$gain * $input - 0.45 + ($input == 0.0 ? 0.002 : 0.0)}]
            if {$t >= $s && $t < $next - 200e-9} {
                set te [expr {min($t, $h) - $s}]
                set out [expr {$target * (1.0 - exp(-$te / $tau))}]
            }
            # the precharge clears the held sample with tau 2 ns
            if {$t >= $next - 200e-9 && $t < $next - 180e-9} {
                set held [expr {$target * (1.0 - exp(-($h - $s) / $tau))}]
                set out [expr {$held * exp(-($t - $next + 200e-9) / 2e-9)}]
            }
            if {$k < 3 && $t >= $next - 150e-9 && $t < $next - 140e-9} {
                set out [lindex $excursions $k]
            }
            if {$t >= $r + 10e-9 && $t < $next - 200e-9} {
                set out [expr {$out + [lindex $moves $k]}]
            }
            if {$k == 1 && [llength $peaks] && $t >= $h + 110e-9 && $t < $h + 120e-9} {
                lassign $peaks colsig colref
            }
            incr k
        }
        set outp [expr {0.9 + $out / 2.0}]
        set outn [expr {0.9 - $out / 2.0}]
        lappend rows [list $t $outp $outn $colsig $colref 0.9 $valid $row $pd $az $col $rst 0.0 $azgate $witsig $witref]
    }
    write_case [file join $cases $name] \
        {time v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(wit_sig) v(wit_ref)} $rows
}

# ------------------------------------------------------------------------------
# Common-mode bench: a full-scale read at gain 1, then one at gain 4
# ------------------------------------------------------------------------------
# 5 ns points. Read k (from 0) ends auto-zero at a = 600 ns + k x 3000 ns (its
# switch gate 10 ns earlier) after SEL from a - 200 ns, amplifies from
# a + 100 ns to the hold at h = a + 400 ns, and releases the pixel reset at
# h + 50 ns. valid falls 2.0 us into the first hold and 1.6 us into the
# second, and s_g4 rises with the second read's auto-zero. The output steps by
# 0.5 V with tau 30 ns and is cleared when valid falls. The output CM less vcm
# is 3 mV in the first hold and -2 mV in the second, with 10 ns pulses of:
#   +90 mV ending 10 ns before the first hold, outside it
#   +20 mV at h + 200 ns and -60 mV at h + 1200 ns in the first hold
#   -120 mV from 10 ns after the first hold, outside it
#   +35 mV at h + 300 ns and -10 mV at h + 1100 ns in the second hold
#   +150 mV from 10 ns after the second hold, outside it
# The worst errors are 60 and 35 mV. The mirrored case negates the CM, so
# each hold has its worst error of either sign in one of the two cases.
proc cm_error {t} {
    set pulses {
        980e-9   0.090
        1200e-9  0.020
        2200e-9  -0.060
        3010e-9  -0.120
        4300e-9  0.035
        5100e-9  -0.010
        5610e-9  0.150
    }
    foreach {from value} $pulses {
        if {$t >= $from && $t < $from + 10e-9} {
            return $value
        }
    }
    if {$t >= 1000e-9 && $t < 3000e-9} {return 0.003}
    if {$t >= 4000e-9 && $t < 5600e-9} {return -0.002}
    return 0.0
}

foreach {name sign} {cm_known.dat 1.0 cm_mirrored.dat -1.0} {
    set rows {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 5e-9}]
        set az 0.0; set azgate 0.0; set col 0.0; set rst 0.0; set valid 0.0
        set out 0.0
        set pd [expr {$t < 100e-9 ? $vdd : 0.0}]
        set row 0.0
        set g4 [expr {$t >= 3500e-9 ? $vdd : 0.0}]
        foreach a {600e-9 3600e-9} length {2000e-9 1600e-9} {
            set s [expr {$a + 100e-9}]
            set h [expr {$a + 400e-9}]
            if {$t >= $a - 200e-9 && $t < $a - 100e-9} {set col $vdd}
            if {$t >= $a - 100e-9 && $t < $a} {set az $vdd}
            if {$t >= $a - 100e-9 && $t < $a - 10e-9} {set azgate $vdd}
            if {$t >= $a && $t < $h + 50e-9} {set rst $vdd}
            if {$t >= $s && $t < $h} {set col $vdd}
            if {$t >= $h && $t < $h + $length} {set valid $vdd}
            if {$t >= $a - 300e-9 && $t < $h + 20e-9} {set row $vdd}
            if {$t >= $s && $t < $h + $length} {
                set out [expr {0.5 * (1.0 - exp(-(min($t, $h) - $s) / 30e-9))}]
            }
        }
        set cm [expr {$sign * [cm_error $t]}]
        set outp [expr {0.9 + $cm + $out / 2.0}]
        set outn [expr {0.9 + $cm - $out / 2.0}]
        lappend rows [list $t $outp $outn 1.2 1.2 0.9 $valid $row $pd $az $col $rst $g4 $azgate]
    }
    write_case [file join $cases $name] \
        {time v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az)} $rows
}

# ------------------------------------------------------------------------------
# Repeated wake reads: five gain-4 reads from the PD release
# ------------------------------------------------------------------------------
# 4 ns points. PD falls at 100 ns (read at 98 ns) and the OTA is enabled at
# 300 ns. Read k (from 1) ends auto-zero at a = 500 ns + (k - 1) x 700 ns
# (its switch gate 6 ns earlier), amplifies from a + 100 ns (read at 2 ns
# earlier) to the hold at a + 400 ns, and releases the pixel reset at
# a + 450 ns, so its sample is read at a + 490 ns. valid falls 200 ns into
# the hold (the last read's not at all), and row drops from 10 to 60 ns into
# it. The signal column steps by the listed input, in V, from 200 ns before
# the end of auto-zero to 10 ns after it; the dark column does not move. Each read steps the output
# with tau 30 ns to its sample, and a settled read stays 207.2 ns from its
# amplify edge. The output CM less vcm, in mV, holds each read's value from
# the end of the previous hold, and the samples are 0.49 V less the listed
# error in mV.
#   known     Inputs 0.12 then 0.1225, 2.5 mV short in the first read.
#             CM -3 + 80, 8, 0.8, 0.08, 0.008: final -2.992, within 1 mV
#             from read 3, whose sample is read 2292 ns after the release.
#             Sample errors 3, 0.3, 0.03, 0.003, 0.0003: within 0.49 mV
#             from read 2, settled 1409.2 ns after the release.
#   slow      Inputs 0.125 then 0.1225, 2.5 mV over in the first read.
#             CM -3 + 80, 0.5, 2, 0.08, 0.008: read 2 is inside but read 3
#             leaves, so within from read 4, 2992 ns. Read 2 has tau 45 ns
#             and is held at its 0.49 V only by the hold, 0.62 mV short of
#             where it was going, so the sample counts from read 3, settled
#             2109.2 ns after the release.
#   drifting  as known, with the last CM 0.5 mV above the fourth.
#   wandering as known, with the last sample 0.0997 mV below the fourth,
#             more than 0.01 % of it.
# The converged sample is the last, and the band 0.1 % of that read's step
# (0.49 mV). In the known case read 2 enters it at 1532.3 ns, 1434.3 ns after
# the release, and its first read is 3 mV (0.616 % of its 0.487 V step) low.
# In the slow case read 2's sample lies on the converged one, and it enters
# the band at 1573.9 ns, 1475.9 ns after the release, although its own tail
# is still rising.
set period 700e-9
set cases_reads {
    known     {80 8 0.8 0.08 0.008}  {3 0.3 0.03 0.003 0.0003}  {30 30 30 30 30}  0.12
    slow      {80 0.5 2 0.08 0.008}  {3 0.0 0.03 0.003 0.0003}  {30 45 30 30 30}  0.125
    drifting  {80 8 0.8 0.08 0.58}   {3 0.3 0.03 0.003 0.0003}  {30 30 30 30 30}  0.12
    wandering {80 8 0.8 0.08 0.008}  {3 0.3 0.03 0.003 0.1}     {30 30 30 30 30}  0.12
}
foreach {name cmlist errors taus first} $cases_reads {
    set rows {}
    for {set i 0} {$i <= 960} {incr i} {
        set t [expr {$i * 4e-9}]
        set pd [expr {$t < 100e-9 ? $vdd : 0.0}]
        set en [expr {$t >= 300e-9 ? $vdd : 0.0}]
        set az 0.0; set azgate 0.0; set col 0.0; set rst 0.0; set valid 0.0
        set row $vdd
        set colsig 1.2
        set out 0.0
        set cm [expr {-0.003 + 1e-3 * [lindex $cmlist 0]}]
        for {set k 0} {$k < 5} {incr k} {
            set a [expr {500e-9 + $k * $period}]
            set s [expr {$a + 100e-9}]
            set h [expr {$a + 400e-9}]
            set tau [expr {1e-9 * [lindex $taus $k]}]
            set sample [expr {0.49 - 1e-3 * [lindex $errors $k]}]
            # the slow read ends its amplify phase exactly on its sample
            set target $sample
            if {$tau > 30e-9} {
                set target [expr {$sample / (1.0 - exp(-300e-9 / $tau))}]
            }
            set input [expr {$k == 0 ? $first : 0.1225}]
            if {$t >= $a - 100e-9 && $t < $a} {set az $vdd}
            if {$t >= $a - 100e-9 && $t < $a - 6e-9} {set azgate $vdd}
            if {$t >= $a - 200e-9 && $t < $a + 10e-9} {set colsig [expr {1.2 - $input}]}
            if {$t >= $s && $t < $h} {set col $vdd}
            if {$t >= $a && $t < $h + 50e-9} {set rst $vdd}
            if {$t >= $h && ($k == 4 || $t < $h + 200e-9)} {set valid $vdd}
            if {$t >= $h + 10e-9 && $t < $h + 60e-9} {set row 0.0}
            if {$t >= $s && ($k == 4 || $t < $h + 200e-9)} {
                set out [expr {$target * (1.0 - exp(-(min($t, $h) - $s) / $tau))}]
            }
            if {$k > 0 && $t >= $h - $period + 200e-9} {
                set cm [expr {-0.003 + 1e-3 * [lindex $cmlist $k]}]
            }
        }
        set outp [expr {0.9 + $cm + $out / 2.0}]
        set outn [expr {0.9 + $cm - $out / 2.0}]
        lappend rows [list $t $outp $outn $colsig 1.2 0.9 $valid $row $pd $az $col $rst $vdd $azgate $en 0.6192 0.62]
    }
    write_case [file join $cases wake_reads_$name.dat] \
        {time v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(xchan.en) v(xchan.cmfb) v(xchan.vbtail)} $rows
}

# ------------------------------------------------------------------------------
# Wake history: seven gain-4 reads, the third cut by PD
# ------------------------------------------------------------------------------
# 4 ns points, the reads on the schedule of the repeated wake reads. PD falls
# at 100 ns and is high again from 76 ns into the third read's amplify phase
# for 76 ns, where that read's column switches open. The signal column and
# its undisturbed copy step by the listed inputs in V (each column's own),
# and each read steps the output with tau 30 ns to the listed sample in V.
# The sixth read (the fifth kept) is the converged one, 0.49 V on 0.1225 V;
# the fifth lies 0.02 mV below it. Against it:
#   first    +0.4 mV, undisturbed step +0.05 mV: channel error +0.2 mV
#   resumed  -0.3 mV, undisturbed step unchanged: channel error -0.3 mV
#   idle     -0.5 mV, undisturbed step -0.1 mV: channel error -0.1 mV,
#            sampled step -0.12 mV
# In % of each read's step (its sample): 0.0816, 0.0613 and 0.1021 % raw,
# 0.0408, 0.0613 and 0.0204 % for the channel.
set history_samples {0.4904 0.49 0.3 0.4897 0.48998 0.49 0.4895}
set history_inputs  {0.1226 0.1225 0.1225 0.1225 0.1225 0.1225 0.12238}
set history_witness {0.12255 0.1225 0.1225 0.1225 0.1225 0.1225 0.1224}
# The uncut case runs the third read to its hold with PD low.
foreach {name cut} {known 1 uncut 0} {
set rows {}
for {set i 0} {$i <= 1300} {incr i} {
    set t [expr {$i * 4e-9}]
    set cutstart [expr {$cut ? 500e-9 + 2 * $period + 176e-9 : 1.0}]
    set pd [expr {$t < 100e-9 || ($t >= $cutstart && $t < $cutstart + 76e-9) ? $vdd : 0.0}]
    set en [expr {$t >= 300e-9 ? $vdd : 0.0}]
    set az 0.0; set azgate 0.0; set col 0.0; set rst 0.0; set valid 0.0
    set row $vdd
    set colsig 1.2; set witsig 1.2
    set out 0.0
    for {set k 0} {$k < 7} {incr k} {
        set a [expr {500e-9 + $k * $period}]
        set s [expr {$a + 100e-9}]
        set h [expr {$a + 400e-9}]
        set end [expr {$k == 2 ? min($cutstart, $h) : $h}]
        set sample [lindex $history_samples $k]
        if {$t >= $a - 100e-9 && $t < $a} {set az $vdd}
        if {$t >= $a - 100e-9 && $t < $a - 6e-9} {set azgate $vdd}
        if {$t >= $a - 200e-9 && $t < $a + 10e-9} {
            set colsig [expr {1.2 - [lindex $history_inputs $k]}]
            set witsig [expr {1.2 - [lindex $history_witness $k]}]
        }
        if {$t >= $s && $t < $end} {set col $vdd}
        if {$t >= $a && $t < $h + 50e-9 && ($k != 2 || $t < $cutstart)} {set rst $vdd}
        if {($k != 2 || !$cut) && $t >= $h && ($k == 6 || $t < $h + 200e-9)} {set valid $vdd}
        if {$t >= $h + 10e-9 && $t < $h + 60e-9} {set row 0.0}
        if {$t >= $s && $t < $end + 200e-9 && ($k == 6 || $t < $h + 200e-9)} {
            set out [expr {$sample * (1.0 - exp(-(min($t, $end) - $s) / 30e-9))}]
        }
    }
    set outp [expr {0.9 + $out / 2.0}]
    set outn [expr {0.9 - $out / 2.0}]
    lappend rows [list $t $outp $outn $colsig 1.2 0.9 $valid $row $pd $az $col $rst $vdd $azgate $witsig 1.2]
}
write_case [file join $cases wake_history_$name.dat] \
    {time v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd) v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az) v(wit_sig) v(wit_ref)} $rows
}

# ------------------------------------------------------------------------------
# Mismatch values as signoff writes them
# ------------------------------------------------------------------------------
# cm_g1_mismatch at ss: samples 12, 18 and 15 mV (mean 15, sigma 3, worst 18
# in sample 2); the nominal row and the ff sample must be left out. The
# garbled copy loses a field, the other gives a sample as nan.
set rows {
    row,where,value,unit,netlist
    cm_g1,ss,16.9,mV,schematic
    {cm_g1_mismatch,ss sample 1,12.0,mV,schematic}
    {cm_g1_mismatch,ss sample 2,18.0,mV,schematic}
    {cm_g1_mismatch,ss sample 3,15.0,mV,schematic}
    {cm_g4_mismatch,ss sample 1,30.0,mV,schematic}
    {cm_g1_mismatch,ff sample 1,99.0,mV,schematic}
}
foreach {name edit} {
    values_known.csv  {}
    values_short.csv  {{cm_g1_mismatch,ss sample 2,18.0,mV} {cm_g1_mismatch,ss sample 2,18.0,mV,schematic}}
    values_nan.csv    {{cm_g1_mismatch,ss sample 3,nan,mV,schematic} {cm_g1_mismatch,ss sample 3,15.0,mV,schematic}}
} {
    set channel [open [file join $cases $name] w]
    foreach row $rows {
        if {[llength $edit] && $row eq [lindex $edit 1]} {
            set row [lindex $edit 0]
        }
        puts $channel $row
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Model block runs, as benches/model/*.sp write them
# ------------------------------------------------------------------------------
# Pixel: the reset is released at 100 ns (rst_b_pix rises to 3.3 V over 1 ns).
# 300 nA from 150.5 ns discharges a diode of C = 20 fF - 2 fF/V (v - 2.56),
# integrated exactly, whose column falls at most at 7 mV/ns. The diode sits
# above its settled level by 0.05 times the column's lag, which is 10 mV just
# before the light. The short-lit diode follows its column, 0.12 V above its
# final 1.1 V when the light ends at 170 ns and settling with tau 20 ns, at
# 0.05 V/V. The forced column steps by -8 mV at 600.25 ns with tau 18 ns.
# Column 1.33 + 0.826 dv - 0.0064 dv^2 and replica 1.32 + 0.8276 dv - 0.007
# dv^2 against the forced diode.
set model_cases [file join $cases model]
file mkdir $model_cases
proc follower {dv} {
    return [expr {1.33 + 0.826 * $dv - 0.0064 * $dv * $dv}]
}
set rows {}
set line [expr {[follower 0.0] + 0.01}]
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set rstb [expr {$t < 100e-9 ? 0.0 : ($t > 101e-9 ? 3.3 : 3.3 * ($t - 100e-9) / 1e-9)}]
    set swing 0.0
    if {$t > 150.5e-9} {
        set charge [expr {300e-9 * (min($t, 210e-9) - 150.5e-9)}]
        set swing [expr {-2.0 * $charge / (20e-15 + sqrt(20e-15 * 20e-15 + 2.0 * 2e-15 * $charge))}]
        set line [expr {max([follower $swing], [follower 0.0] + 0.01 - 7e6 * ($t - 150.5e-9))}]
    }
    set diode [expr {$t < 100.5e-9 ? 2.5 : 2.56 + $swing + 0.05 * ($line - [follower $swing])}]
    set stop [expr {$t < 170e-9 ? 1.22 : 1.1 + 0.12 * exp(-($t - 170e-9) / 20e-9)}]
    set column [expr {$t < 600.25e-9 ? 1.33 : 1.33 - 0.008 * (1.0 - exp(-($t - 600.25e-9) / 18e-9))}]
    lappend rows [list $t $diode 2.56 $line $rstb $column 2.45 [expr {2.28 + 0.05 * ($stop - 1.1)}] $stop]
}
write_case [file join $model_cases pixel_tran.dat] \
    {time v(diode_sig) v(diode_ref) v(col_sig) v(rst_b_pix) v(col_f) v(diode_f) v(diode_st) v(col_st)} $rows
set rows {}
for {set i 0} {$i <= 700} {incr i} {
    set v [expr {1.9 + $i * 1e-3}]
    set dv [expr {$v - 2.56}]
    lappend rows [list $v [follower $dv] [expr {1.32 + 0.8276 * $dv - 0.007 * $dv * $dv}]]
}
write_case [file join $model_cases pixel_dc.dat] {v-sweep v(col_f) v(col_rep)} $rows

# OTA: outputs balanced at vid = 10 uV with a gain of 5000, clipped at
# +-0.8 V; held outputs take 450 uS differentially about vid = 4 uV. The
# steered tail sources 27 uA and sinks 17.5 uA.
set rows {}
for {set i 0} {$i <= 2000} {incr i} {
    set vid [expr {-250e-6 + $i * 0.25e-6}]
    set vod [expr {max(-0.8, min(0.8, 5000.0 * ($vid - 10e-6)))}]
    set current [expr {450e-6 * ($vid - 4e-6)}]
    lappend rows [list $vid [expr {0.9 + $vod / 2.0}] [expr {0.9 - $vod / 2.0}] [expr {$current / 2.0}] [expr {-$current / 2.0}]]
}
write_case [file join $model_cases ota_fine.dat] {v-sweep v(outp1) v(outn1) i(voutp2) i(voutn2)} $rows
write_case [file join $model_cases ota_slew.dat] {v-sweep i(voutp2) i(voutn2)} {
    {-0.4 -17.5e-6 27e-6} {0.0 0.0 0.0} {0.4 27e-6 -17.5e-6}
}

# Bias: PD falls at 226.2 ns; the replica current rises to 24 uA with tau
# 40 ns, so it is within 1% after 40 ns x ln 100 = 184.2 ns.
set rows {}
for {set i 0} {$i <= 3000} {incr i} {
    set t [expr {$i * 0.5e-9}]
    set pd [expr {$t < 226.2e-9 ? 1.8 : ($t > 226.7e-9 ? 0.0 : 1.8 * (226.7e-9 - $t) / 0.5e-9)}]
    set current [expr {$t < 226.45e-9 ? 0.0 : 24e-6 * (1.0 - exp(-($t - 226.45e-9) / 40e-9))}]
    lappend rows [list $t $current $pd]
}
write_case [file join $model_cases bias.dat] {time v.xbias.vmeas#branch v(pd)} $rows

# Capacitor network log: Cs 500 fF, Cf 125 fF (the signal half's at gain 1,
# 500 fF), pedestal 31 fF, summing node 770 fF in all, Cc 104 and 106 fF, Cr
# 57 fF each. The garbled copy prints cf_n as nan, the short one lacks cr_both.
set text {cs_p = 5.0E-13
cs_n = 5.0E-13
cf_p = 1.25E-13
cc_n = 1.06E-13
cf_n = 1.25E-13
cc_p = 1.04E-13
cped_p = 3.1E-14
cr_both = 1.14E-13
ctot_p = 7.7E-13
ctot_n = 7.7E-13
cped_n = 3.1E-14
cf1_p = 5.0E-13
cf1_n = 5.0E-13}
foreach {name edit} [list caps_known.log {} caps_nan.log {{cf_n = 1.25E-13} {cf_n = nan}} caps_short.log {{cr_both = 1.14E-13} {}}] {
    set channel [open [file join $model_cases $name] w]
    puts $channel "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    puts $channel [string map $edit $text]
    close $channel
}

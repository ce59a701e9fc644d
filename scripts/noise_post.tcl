# ==============================================================================
# noise_post.tcl -- CDS-weighted noise estimate from .noise spectra
# ==============================================================================
# Usage: tclsh scripts/noise_post.tcl [DIR]
# DIR defaults to $SIGNOFF_DIR and holds noise_amp.raw, noise_az.raw and
# noise_run.txt as benches/noise.sp writes them. Prints "name = value" lines
# and exits 1 on any failure.

namespace eval noise {
    # auto-zero opening to the hold
    variable period 400e-9
    variable boltzmann 1.380649e-23
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # instance paths of each share; every other device is the OTA's
    variable groups {
        follower {xpixsig.xfollow xpixref.xfollow}
        select   {xpixsig.xselect xpixref.xselect rnsig rnref}
        load     {xldsig xldref}
        reset    {xpixsig.xreset xpixref.xreset}
        switch   {xcaps}
    }

    # the kit's channel noise of a fully-on select, replaced by rnsig and rnref
    variable dropped {xpixsig.xselect .id xpixref.xselect .id}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
proc noise::check_number {value where} {
    variable number
    if {![regexp $number $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

# An ASCII rawfile of one real plot: dict from vector name to its values.
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text "\n"]
    set count -1
    set points -1
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} { continue }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} { continue }
        if {$line eq "Variables:"} { break }
    }
    if {$count < 2 || $points < 2} {
        error "$path: no variable or point count"
    }

    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        incr index
        if {[llength $fields] < 2 || [lindex $fields 0] != $k} {
            error "$path: variable line [expr {$index}] is garbled"
        }
        lappend names [lindex $fields 1]
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "$path: no Values section after the variables"
    }
    incr index

    # each point is its index and one value a line per variable, with blank
    # lines between points
    set tokens [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "$path: [llength $tokens] values for $points points of $count variables"
    }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $tokens $position] ne $p} {
            error "$path: point $p starts with '[lindex $tokens $position]'"
        }
        incr position
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $tokens $position]
            incr position
            check_number $value "$path, point $p, [lindex $names $k]"
            lappend column($k) $value
        }
    }

    set vectors [dict create]
    set k 0
    foreach name $names {
        dict set vectors $name $column($k)
        incr k
    }
    foreach needed {frequency onoise_spectrum} {
        if {![dict exists $vectors $needed]} {
            error "$path has no $needed"
        }
    }
    return $vectors
}

# "name = value" lines of the deck's scalars
proc noise::read_scalars {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set scalars [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            close $channel
            error "$path: unread line '$line'"
        }
        dict set scalars $name [check_number $value "$path, $name"]
    }
    close $channel
    foreach needed {gain tkelvin cs_ff cf_ff ctot_ff} {
        if {![dict exists $scalars $needed]} {
            error "$path has no $needed"
        }
    }
    return $scalars
}

# ------------------------------------------------------------------------------
# Devices and shares
# ------------------------------------------------------------------------------
# Instance path of a device's total noise vector, or "" for the totals and for
# a device's own terms (a MOS's .id or .1overf, a resistor's _thermal).
proc noise::device {name} {
    if {[regexp {^onoise\.m\.(.+)\.msky130_[a-z0-9_]+$} $name -> path]} {
        return $path
    }
    if {[regexp {^onoise_r\.(.+)\.r[a-z]+$} $name -> path]} {
        return $path
    }
    if {[regexp {^onoise_(r[a-z0-9_]+)$} $name -> path]
            && ![regexp {_(thermal|1overf)$} $name]} {
        return $path
    }
    return ""
}

proc noise::group {path} {
    variable groups
    foreach {share prefixes} $groups {
        foreach prefix $prefixes {
            if {$path eq $prefix || [string match $prefix.* $path]} {
                return $share
            }
        }
    }
    return ota
}

# Power spectral density of every share, from one run's vectors: dict from
# share to a list over frequency. The device sums must give ngspice's own
# total, so that no device is lost or counted twice.
proc noise::shares {vectors} {
    variable dropped
    set frequency [dict get $vectors frequency]
    set points [llength $frequency]
    set total [lrepeat $points 0.0]
    set psd [dict create]
    dict for {name values} $vectors {
        set path [device $name]
        if {$path eq ""} { continue }
        if {[llength $values] != $points} {
            error "$name has [llength $values] points, not $points"
        }
        set share [group $path]
        if {![dict exists $psd $share]} {
            dict set psd $share [lrepeat $points 0.0]
        }
        set kept [dict get $psd $share]
        set term ""
        foreach {drop suffix} $dropped {
            if {$path eq $drop} { set term $name$suffix }
        }
        set removed [lrepeat $points 0.0]
        if {$term ne ""} {
            if {![dict exists $vectors $term]} {
                error "$term is missing"
            }
            set removed [dict get $vectors $term]
        }
        set k 0
        foreach value $values cut $removed {
            lset total $k [expr {[lindex $total $k] + $value * $value}]
            lset kept $k [expr {[lindex $kept $k] + max(0.0, $value * $value - $cut * $cut)}]
            incr k
        }
        dict set psd $share $kept
    }
    if {[dict size $psd] == 0} {
        error "no device noise in the run"
    }
    set k 0
    foreach value [dict get $vectors onoise_spectrum] {
        set sum [lindex $total $k]
        set own [expr {$value * $value}]
        if {abs($sum - $own) > 0.01 * $own + 1e-40} {
            error "device sum [format %.4g $sum] differs from the total [format %.4g $own] V^2/Hz at [lindex $frequency $k] Hz"
        }
        incr k
    }
    return $psd
}

# ------------------------------------------------------------------------------
# CDS weighting
# ------------------------------------------------------------------------------
# One device's referred spectra a (auto-zero sample) and b (amplify sample)
# give a + b - 2 sqrt(a b) cos(2 pi f T) for the difference of the two
# samples T apart. Each band takes the trapezoid of the densities and the
# mean of the cosine over it, because the cosine swings faster than the log
# grid above a few MHz. Returns the integrals az of a, amp of b and cross of
# sqrt(a b) cos, in V^2.
proc noise::weigh {frequency a b {period {}}} {
    if {$period eq {}} { set period $noise::period }
    set points [llength $frequency]
    if {$points < 2 || [llength $a] != $points || [llength $b] != $points} {
        error "spectra of [llength $a] and [llength $b] points on a grid of $points"
    }
    set az 0.0
    set amp 0.0
    set cross 0.0
    set omega [expr {2.0 * acos(-1) * $period}]
    for {set k 1} {$k < $points} {incr k} {
        set f1 [lindex $frequency [expr {$k - 1}]]
        set f2 [lindex $frequency $k]
        if {$f2 <= $f1} {
            error "frequency falls from $f1 to $f2 Hz"
        }
        foreach spectrum [list $a $b] {
            foreach value [lrange $spectrum [expr {$k - 1}] $k] {
                if {!($value >= 0.0)} {
                    error "density $value at $f2 Hz is not a power"
                }
            }
        }
        set df [expr {$f2 - $f1}]
        set band_a [expr {([lindex $a [expr {$k - 1}]] + [lindex $a $k]) / 2.0}]
        set band_b [expr {([lindex $b [expr {$k - 1}]] + [lindex $b $k]) / 2.0}]
        set cosine [expr {(sin($omega * $f2) - sin($omega * $f1)) / ($omega * $df)}]
        set az [expr {$az + $band_a * $df}]
        set amp [expr {$amp + $band_b * $df}]
        set cross [expr {$cross + sqrt($band_a * $band_b) * $cosine * $df}]
    }
    return [dict create az $az amp $amp cross $cross]
}

# Trapezoid of one density over the grid
proc noise::integral {frequency values} {
    set sum 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set df [expr {[lindex $frequency $k] - [lindex $frequency [expr {$k - 1}]]}]
        set sum [expr {$sum + ([lindex $values $k] + [lindex $values [expr {$k - 1}]]) / 2.0 * $df}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------
# Figures in uV at the column from the two runs and the deck's scalars. The
# amplify run is at the outputs and is referred through the gain; the
# auto-zero run is already the column difference that Cs keeps. The PGA's
# switches sample kT/C in auto-zero, which the kT/C term counts, so their
# auto-zero spectra are left out.
proc noise::estimate {amplify autozero scalars} {
    variable boltzmann
    variable period
    set frequency [dict get $amplify frequency]
    if {$frequency ne [dict get $autozero frequency]} {
        error "the two runs have different frequency grids"
    }
    set gain [dict get $scalars gain]
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    set amp_psd [shares $amplify]
    set az_psd [shares $autozero]

    set zero [lrepeat [llength $frequency] 0.0]
    set figures [dict create]
    set total 0.0
    set flat_total 0.0
    foreach share {follower select load reset switch ota} {
        set b $zero
        if {[dict exists $amp_psd $share]} {
            set b [lmap value [dict get $amp_psd $share] {expr {$value / ($gain * $gain)}}]
        }
        set a $zero
        if {$share ne "switch" && [dict exists $az_psd $share]} {
            set a [dict get $az_psd $share]
        }
        set parts [weigh $frequency $a $b $period]
        dict with parts {}
        set flat [expr {2.0 * $amp}]
        set flat_total [expr {$flat_total + $flat}]
        if {$share eq "ota"} {
            # the cross term is shared evenly between the two samples
            set az_part [expr {$az - $cross}]
            set amp_part [expr {$amp - $cross}]
            if {$az_part < 0 || $amp_part < 0} {
                error "an OTA sample's weighted power is negative"
            }
            dict set figures ota_az_uv [expr {1e6 * sqrt($az_part)}]
            dict set figures ota_amp_uv [expr {1e6 * sqrt($amp_part)}]
            dict set figures ota_az_alone_uv [expr {1e6 * sqrt($az)}]
            dict set figures flat_ota_az_uv [expr {1e6 * sqrt($amp)}]
            dict set figures flat_ota_amp_uv [expr {1e6 * sqrt($amp)}]
        }
        set weighted [expr {$az + $amp - 2.0 * $cross}]
        if {$weighted < 0} {
            error "the $share share's weighted power is negative"
        }
        set total [expr {$total + $weighted}]
        dict set figures ${share}_uv [expr {1e6 * sqrt($weighted)}]
        dict set figures flat_${share}_uv [expr {1e6 * sqrt($flat)}]
    }

    # kT/C on each summing node, referred through Cs
    set ctot [expr {1e-15 * [dict get $scalars ctot_ff]}]
    set cs [expr {1e-15 * [dict get $scalars cs_ff]}]
    set kt [expr {$boltzmann * [dict get $scalars tkelvin]}]
    set ktc [expr {2.0 * $kt * $ctot / ($cs * $cs)}]
    dict set figures ktc_uv [expr {1e6 * sqrt($ktc)}]
    dict set figures input_uv [expr {1e6 * sqrt($total + $ktc)}]
    dict set figures flat_input_uv [expr {1e6 * sqrt($flat_total + $ktc)}]

    # each run's band integral against ngspice's own
    foreach {name run} [list amp_total_v $amplify az_total_v $autozero] {
        if {![dict exists $scalars $name]} { continue }
        set own [dict get $scalars $name]
        set sum [integral $frequency [lmap value [dict get $run onoise_spectrum] {expr {$value * $value}}]]
        set error [expr {abs(sqrt($sum) / $own - 1.0)}]
        if {$error > 0.05} {
            error "band integral [format %.4g [expr {sqrt($sum)}]] V against ngspice's $own V"
        }
        dict set figures [string map {_total_v _band_error} $name] $error
    }
    return $figures
}

proc noise::main {argv} {
    global env
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "SIGNOFF_DIR is not set and no folder was given"
    }
    set amplify [read_raw [file join $folder noise_amp.raw]]
    set autozero [read_raw [file join $folder noise_az.raw]]
    set scalars [read_scalars [file join $folder noise_run.txt]]
    dict for {name value} [estimate $amplify $autozero $scalars] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {noise::main $argv} message]} {
        puts stderr "noise_post: $message"
        exit 1
    }
}

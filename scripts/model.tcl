# ==============================================================================
# model.tcl -- model bench: block runs, model read, transistor read
# ==============================================================================
# Usage: tclsh scripts/model.tcl, as the signoff command bench `model`, from
# the project root with the SIGNOFF_* variables set. Prints "name = value"
# lines and exits 1 on any failure.

set model_here [file dirname [file normalize [info script]]]
source [file join $model_here wave.tcl]
source [file join $model_here read_post.tcl]

namespace eval model {
    # constant photocurrent of benches/model/pixel.sp, and its window
    variable light      300e-9
    variable light_from 150.5e-9
    variable light_to   210e-9

    # end of the short light in benches/model/pixel.sp, where the coupled
    # diode's tail starts
    variable stop_to    170e-9

    # diode step of the column time constant in benches/model/pixel.sp
    variable step_at    600.25e-9

    # the settle read's designed output step, centre of the settle_step row
    variable read_level 0.5

    # block runs, in the order they are made
    variable blocks {pixel ota caps bias}
}

# ------------------------------------------------------------------------------
# Fits and measurements
# ------------------------------------------------------------------------------
# Pairs of xs and ys with lo <= x <= hi, as two lists.
proc model::window {xs ys lo hi} {
    set wx {}
    set wy {}
    foreach x $xs y $ys {
        if {$x >= $lo && $x <= $hi} {
            lappend wx $x
            lappend wy $y
        }
    }
    return [list $wx $wy]
}

# Least-squares y = c0 + c1 (x - x0) + c2 (x - x0)^2, returned as {c0 c1 c2}.
proc model::quadratic {xs ys x0} {
    if {[llength $xs] < 4 || [llength $xs] != [llength $ys]} {
        error "a quadratic fit needs at least 4 points, got [llength $xs]"
    }
    foreach name {s0 s1 s2 s3 s4 t0 t1 t2} {
        set $name 0.0
    }
    foreach x $xs y $ys {
        set d [expr {$x - $x0}]
        set s0 [expr {$s0 + 1.0}]
        set s1 [expr {$s1 + $d}]
        set s2 [expr {$s2 + $d * $d}]
        set s3 [expr {$s3 + $d * $d * $d}]
        set s4 [expr {$s4 + $d * $d * $d * $d}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $y * $d}]
        set t2 [expr {$t2 + $y * $d * $d}]
    }

    # normal equations by Gaussian elimination
    set rows [list [list $s0 $s1 $s2 $t0] [list $s1 $s2 $s3 $t1] [list $s2 $s3 $s4 $t2]]
    for {set i 0} {$i < 3} {incr i} {
        set pivot [lindex $rows $i $i]
        if {abs($pivot) < 1e-300} {
            error "the quadratic fit is singular: the points do not spread"
        }
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set factor [expr {[lindex $rows $j $i] / $pivot}]
            for {set k $i} {$k < 4} {incr k} {
                lset rows $j $k [expr {[lindex $rows $j $k] - $factor * [lindex $rows $i $k]}]
            }
        }
    }
    set c {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i 3]
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $rows $i $k] * [lindex $c $k]}]
        }
        set pivot [lindex $rows $i $i]
        if {abs($pivot) < 1e-300 * max(1.0, abs($sum))} {
            error "the quadratic fit is singular: the points do not spread"
        }
        lset c $i [expr {$sum / $pivot}]
    }
    return $c
}

# Value of a quadratic fit about x0 at x.
proc model::level {coefficients x0 x} {
    lassign $coefficients c0 c1 c2
    set d [expr {$x - $x0}]
    return [expr {$c0 + $c1 * $d + $c2 * $d * $d}]
}

# Largest |y - fit| over the points.
proc model::residual {xs ys x0 coefficients} {
    lassign $coefficients c0 c1 c2
    set worst 0.0
    foreach x $xs y $ys {
        set d [expr {$x - $x0}]
        set worst [expr {max($worst, abs($y - ($c0 + $c1 * $d + $c2 * $d * $d)))}]
    }
    return $worst
}

# x at which ys first reaches level, interpolated; error where it never does.
proc model::crossing {xs ys level} {
    set xa [lindex $xs 0]
    set ya [lindex $ys 0]
    if {$ya == $level} {
        return $xa
    }
    foreach xb [lrange $xs 1 end] yb [lrange $ys 1 end] {
        if {($ya - $level) * ($yb - $level) <= 0.0 && $yb != $ya} {
            return [expr {$xa + ($level - $ya) * ($xb - $xa) / ($yb - $ya)}]
        }
        set xa $xb
        set ya $yb
    }
    error "the curve never reaches [format %.6g $level]"
}

# Least-squares slope of ys against xs, with the sums about their means; the
# callers check the counts.
proc model::least_squares {xs ys} {
    set n [llength $xs]
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys {
        set mx [expr {$mx + $x / $n}]
        set my [expr {$my + $y / $n}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    return [list $sxy $sxx]
}

# Least-squares slope of ys over x0 - half to x0 + half.
proc model::slope {xs ys x0 half} {
    lassign [model::window $xs $ys [expr {$x0 - $half}] [expr {$x0 + $half}]] wx wy
    set n [llength $wx]
    if {$n < 3} {
        error "a slope needs at least 3 points, got $n"
    }
    lassign [model::least_squares $wx $wy] sxy sxx
    return [expr {$sxy / $sxx}]
}

# Least-squares slope of ys against xs.
proc model::ratio {xs ys} {
    set n [llength $xs]
    if {$n < 10 || $n != [llength $ys]} {
        error "a ratio needs at least 10 pairs, got $n"
    }
    lassign [model::least_squares $xs $ys] sxy sxx
    if {$sxx < $n * 1e-6 * 1e-6} {
        error "a ratio needs its xs to spread: they stay within a microvolt"
    }
    return [expr {$sxy / $sxx}]
}

# Steepest fall of values over any span-long stretch between t0 and t1, per
# second; error where they never fall.
proc model::steepest_fall {time values t0 t1 span} {
    set worst 0.0
    for {set t $t0} {$t + $span <= $t1} {set t [expr {$t + $span / 10.0}]} {
        set fall [expr {([wave::at $time $values $t] - [wave::at $time $values [expr {$t + $span}]]) / $span}]
        set worst [expr {max($worst, $fall)}]
    }
    if {$worst <= 0.0} {
        error "the waveform never falls between [format %.1f [expr {$t0 * 1e9}]] and [format %.1f [expr {$t1 * 1e9}]] ns"
    }
    return $worst
}

# Time from a step at tstep to 63.2% of the way from the level just before it
# to the last value of the waveform.
proc model::time_constant {time values tstep} {
    set before [wave::at $time $values [expr {$tstep - 0.5e-9}]]
    set final [lindex $values end]
    if {abs($final - $before) < 1e-6} {
        error "the response to the step at [format %.1f [expr {$tstep * 1e9}]] ns is flat"
    }
    set level [expr {$before + (1.0 - exp(-1.0)) * ($final - $before)}]
    set direction [expr {$final > $before ? "rise" : "fall"}]
    foreach t [wave::edges $time $values $level $direction] {
        if {$t > $tstep} {
            return [expr {$t - $tstep}]
        }
    }
    error "the response never reaches 63% of its step"
}

# Mean of values from t0 to the end.
proc model::mean_after {time values t0} {
    set sum 0.0
    set count 0
    foreach t $time v $values {
        if {$t >= $t0} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples after [format %.1f [expr {$t0 * 1e9}]] ns"
    }
    return [expr {$sum / $count}]
}

# Closed-loop gain of one half: (Cs/Cf) / (1 + 1/(A0 beta)).
proc model::closed_gain {cs cf cx cped a0} {
    set beta [expr {$cf / ($cs + $cf + $cx + $cped)}]
    return [expr {($cs / $cf) / (1.0 + 1.0 / ($a0 * $beta))}]
}

# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
# Fails on the marks of a failed ngspice run in its log.
proc model::check_log {name text} {
    foreach pattern {{^Error[: ]} {^ERROR} {simulation\(s\) aborted} {Timestep too small}} {
        if {[regexp -line -- $pattern $text line]} {
            regexp -line -- "^.*$pattern.*$" $text line
            error "block run $name failed: [string trim $line]"
        }
    }
}

# Figures printed as "name = number" in a log, as a dict; every wanted name
# must be there exactly once and be a number.
proc model::figures {name text wanted} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> key value] && $key in $wanted} {
            if {[dict exists $found $key]} {
                error "block run $name prints $key twice"
            }
            if {![regexp $number $value]} {
                error "block run $name prints $key as '$value', not a number"
            }
            dict set found $key $value
        }
    }
    foreach key $wanted {
        if {![dict exists $found $key]} {
            error "block run $name does not print $key"
        }
    }
    return $found
}

# A deck's text with each relative .include inlined and $ROOT replaced by the
# project root, so that it runs from any folder.
proc model::expand {path root} {
    set channel [open [file join $root $path] r]
    set text [read $channel]
    close $channel
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> included] && [file pathtype $included] eq "relative"} {
            lappend out "* $line"
            lappend out [model::expand $included $root]
        } else {
            lappend out [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $out "\n"]
}

# Run deck text with the corner header and cells after its title line.
proc model::deck {text} {
    global env
    set lines [split $text "\n"]
    return [join [concat [lrange $lines 0 0] \
        [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \
        [lrange $lines 1 end]] "\n"]
}

# ngspice folds the case of a d_cosim path, so a project folder with capitals
# leaves the co-simulator without its input and the read never ends. Each
# sim_args path is replaced by a lower-case link in the run folder, as
# signoff does for its own decks.
proc model::cosim_links {text dir} {
    set out {}
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {sim_args=\["([^"]+)"\]} $line -> target]} {
            incr count
            set link [file join $dir cosim$count.vvp]
            exec ln -sfn $target $link
            regsub {sim_args=\["[^"]+"\]} $line "sim_args=\[\"./cosim$count.vvp\"\]" line
        }
        lappend out $line
    }
    return [join $out "\n"]
}

proc model::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Runs benches/model/NAME.sp in the run folder and returns its log. The
# OTA run takes ngspice's own mode from a start-up file of its own: in the
# HSPICE-compatible mode of signoff's start-up file, every point of its
# open-loop sweep starts again from gmin stepping and the run takes far more
# than ten minutes. The other runs keep signoff's mode, in which the channel
# read is simulated, because the column level differs between the modes.
proc model::run_block {name root dir} {
    global env
    set deck [file join $dir $name.sp]
    model::write $deck [model::deck [model::expand benches/model/$name.sp $root]]
    set start $env(SPICE_USERINIT_DIR)
    if {$name eq "ota"} {
        set start [file join $dir plain]
        file mkdir $start
        model::write [file join $start .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    }
    set status [catch {exec -ignorestderr env SPICE_USERINIT_DIR=$start sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set channel [open [file join $dir $name.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "block run $name failed: $message"
    }
    model::check_log $name $log
    return $log
}

# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------
# pixel: reset level, diode capacitance, column, replica column and the
# column's coupling back onto the diode
proc model::pixel {dir vddpix} {
    variable light
    variable light_from
    variable light_to
    variable stop_to
    variable step_at
    set tran [wave::load [file join $dir pixel_tran.dat]]
    set time [wave::column $tran time]
    set diode [wave::column $tran v(diode_sig)]
    set column [wave::column $tran v(col_sig)]
    set dc [wave::load [file join $dir pixel_dc.dat]]
    set sweep [wave::column $dc v-sweep]

    # After the short light the diode moves only with its settling column.
    set xs {}
    set ys {}
    foreach t $time v [wave::column $tran v(diode_st)] c [wave::column $tran v(col_st)] {
        if {$t > $stop_to + 2e-9 && $t < $stop_to + 300e-9} {
            lappend xs $c
            lappend ys $v
        }
    }
    set ratio [model::ratio $xs $ys]
    if {$ratio <= 0.0} {
        error "pixel run: the diode moves against its column, ratio [format %.4g $ratio]"
    }
    set result [dict create CGS_RATIO $ratio]

    # The reset is released where rst_b_pix rises. The level is taken just
    # before the light and freed of the column's remaining lag, so that it is
    # the diode's level over a settled column.
    set release [wave::edges $time [wave::column $tran v(rst_b_pix)] [expr {$vddpix / 2.0}] rise]
    if {[llength $release] != 1} {
        error "pixel run: found [llength $release] reset releases, expected 1"
    }
    set before [expr {$light_from - 5e-9}]
    if {$before < [lindex $release 0] + 20e-9} {
        error "pixel run: the light starts too soon after the reset release"
    }
    set raw [wave::at $time $diode $before]
    lassign [model::window $sweep [wave::column $dc v(col_f)] [expr {$raw - 0.35}] [expr {$raw + 0.02}]] wx wy
    set fit [model::quadratic $wx $wy $raw]
    set vd $raw
    for {set i 0} {$i < 5} {incr i} {
        set vd [expr {$raw - $ratio * ([wave::at $time $column $before] - [model::level $fit $raw $vd])}]
    }

    # column and replica column, from 0.35 V below the reset level to just
    # above it, which holds the reset supply level too
    foreach name {v(col_f) v(col_rep)} prefix {COL REP} {
        lassign [model::window $sweep [wave::column $dc $name] [expr {$vd - 0.35}] [expr {$vd + 0.02}]] wx wy
        set fit [model::quadratic $wx $wy $vd]
        lassign $fit level gain curve
        if {$prefix eq "COL"} {
            dict set result COL_RESET $level
            set follower $fit
        }
        dict set result ${prefix}_GAIN $gain
        dict set result ${prefix}_CURV $curve
        dict set result [string tolower $prefix]_fit_mv [expr {1e3 * [model::residual $wx $wy $vd $fit]}]
    }
    dict set result VD_RESET $vd

    # Charge against the diode swing over a settled column: time = c0 + c1 dv
    # + c2 dv^2 under a constant current I gives C = -I (c1 + 2 c2 dv). The
    # lagging column holds the diode up by CGS_RATIO times its lag.
    set xs {}
    set ys {}
    foreach t $time v $diode c $column {
        if {$t > $light_from && $t < $light_to} {
            set settled $v
            for {set i 0} {$i < 5} {incr i} {
                set settled [expr {$v - $ratio * ($c - [model::level $follower $vd $settled])}]
            }
            if {$settled < $vd - 0.01 && $settled > $vd - 0.33} {
                lappend xs $settled
                lappend ys $t
            }
        }
    }
    if {[llength $xs] < 20 || [lindex $xs end] > $vd - 0.3} {
        error "pixel run: the light does not take the diode 0.3 V below its reset level"
    }
    lassign [model::quadratic $xs $ys $vd] c0 c1 c2
    dict set result CD_RESET [expr {-$light * $c1}]
    dict set result CD_SLOPE [expr {-2.0 * $light * $c2}]

    # only the column load pulls the column down, at its own current
    dict set result SLEW_COL [model::steepest_fall $time $column $light_from [expr {$light_to + 20e-9}] 5e-9]
    dict set result TAU_COL [model::time_constant $time [wave::column $tran v(col_f)] $step_at]
    return $result
}

# ota: gain at the read's output, transconductance, slew current, load
proc model::ota {dir log} {
    variable read_level
    set fine [wave::load [file join $dir ota_fine.dat]]
    set vid [wave::column $fine v-sweep]
    set vod {}
    foreach p [wave::column $fine v(outp1)] n [wave::column $fine v(outn1)] {
        lappend vod [expr {$p - $n}]
    }

    # secant gain from the balanced output to the read's output
    set balance [model::crossing $vid $vod 0.0]
    set read [model::crossing $vid $vod $read_level]
    if {$read <= $balance} {
        error "ota run: the output falls as the input rises"
    }
    set result [dict create A0 [expr {$read_level / ($read - $balance)}]]

    # differential output current into held outputs
    set current {}
    foreach p [wave::column $fine i(voutp2)] n [wave::column $fine i(voutn2)] {
        lappend current [expr {$p - $n}]
    }
    set zero [model::crossing $vid $current 0.0]
    set gm [model::slope $vid $current $zero 20e-6]
    if {$gm <= 0.0} {
        error "ota run: the transconductance has the wrong sign"
    }
    dict set result GM $gm

    # The tail steered to one side: one output sources, the other sinks. The
    # differential output slews at their sum, so I_SLEW is their mean.
    set slew [wave::load [file join $dir ota_slew.dat]]
    set ip [wave::column $slew i(voutp2)]
    set in [wave::column $slew i(voutn2)]
    set source [expr {([lindex $ip end] + [lindex $in 0]) / 2.0}]
    set sink [expr {-([lindex $in end] + [lindex $ip 0]) / 2.0}]
    if {$source <= 0.0 || $sink <= 0.0} {
        error "ota run: the steered tail does not source and sink"
    }
    dict set result I_SLEW [expr {($source + $sink) / 2.0}]
    dict set result ota_source_ua [expr {$source * 1e6}]
    dict set result ota_sink_ua [expr {$sink * 1e6}]

    set loads [model::figures ota $log {c_outp c_outn}]
    dict set result C_LOAD [expr {([dict get $loads c_outp] + [dict get $loads c_outn]) / 2.0}]
    return $result
}

# caps: the network's capacitances from its AC currents
proc model::caps {log} {
    set c [model::figures caps $log {cs_p cs_n cf_p cf_n cf1_p cf1_n cped_p cped_n ctot_p ctot_n cc_p cc_n cr_both}]
    dict for {key value} $c {
        if {$value <= 0.0} {
            error "caps run: $key is [format %.4g $value] F, not positive"
        }
    }
    set result [dict create]
    foreach side {p n} {
        set upper [string toupper $side]
        dict set result CS_$upper [dict get $c cs_$side]
        dict set result CF_$upper [dict get $c cf_$side]
        dict set result CG_$upper [expr {[dict get $c cf1_$side] - [dict get $c cf_$side]}]
        dict set result CPED_$upper [dict get $c cped_$side]
        dict set result CX_$upper [expr {[dict get $c ctot_$side] - [dict get $c cs_$side] - [dict get $c cf_$side] - [dict get $c cped_$side]}]
    }
    dict set result CC [expr {([dict get $c cc_p] + [dict get $c cc_n]) / 2.0}]
    dict set result CR [expr {[dict get $c cr_both] / 2.0}]
    dict for {key value} $result {
        if {$value <= 0.0} {
            error "caps run: $key is [format %.4g $value] F, not positive"
        }
    }
    return $result
}

# bias: PD release to the tail replica current within 1% of its final value
proc model::bias {dir vdd} {
    set data [wave::load [file join $dir bias.dat]]
    set time [wave::column $data time]
    set current [wave::column $data v.xbias.vmeas#branch]
    set end [lindex $time end]
    set final [model::mean_after $time $current [expr {$end - 200e-9}]]
    if {abs($final) < 1e-6} {
        error "bias run: the replica current is [format %.3g $final] A, the bias did not start"
    }
    set release [wave::edges $time [wave::column $data v(pd)] [expr {$vdd / 2.0}] fall]
    if {[llength $release] != 1} {
        error "bias run: found [llength $release] PD releases, expected 1"
    }
    set start [lindex $release 0]
    return [dict create T_BIAS_START [wave::settle $time $current $start $end $final [expr {0.01 * abs($final)}]]]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
# name, block run, comment
set model::order {
    T_BIAS_START bias   {PD release to bias currents within 1%, s}
    VD_RESET     pixel  {diode after the reset release, column settled, V}
    CD_RESET     pixel  {diode node capacitance at VD_RESET, F}
    CD_SLOPE     pixel  {its slope against the diode voltage, F/V}
    COL_RESET    pixel  {column with the diode at VD_RESET, V}
    COL_GAIN     pixel  {column against the diode swing}
    COL_CURV     pixel  {column curvature, 1/V}
    REP_GAIN     pixel  {replica column against the diode swing}
    REP_CURV     pixel  {replica column curvature, 1/V}
    TAU_COL      pixel  {column with Cs on it, s}
    SLEW_COL     pixel  {column's fastest fall with Cs on it, V/s}
    CGS_RATIO    pixel  {diode move per volt of its column's move}
    A0           ota    {open-loop gain to the read's output}
    GM           ota    {differential transconductance, S}
    I_SLEW       ota    {mean of source and sink current, A}
    C_LOAD       ota    {load on each output in amplify, F}
    CS_P         caps   {sampling capacitor, signal half, F}
    CS_N         caps   {sampling capacitor, reference half, F}
    CF_P         caps   {fixed feedback capacitor, signal half, F}
    CF_N         caps   {fixed feedback capacitor, reference half, F}
    CG_P         caps   {gain-1 section, signal half, F}
    CG_N         caps   {gain-1 section, reference half, F}
    CPED_P       caps   {pedestal capacitor, signal half, F}
    CPED_N       caps   {pedestal capacitor, reference half, F}
    CX_P         caps   {other summing-node capacitance, signal half, F}
    CX_N         caps   {other summing-node capacitance, reference half, F}
    CC           caps   {CMFB sense capacitor, each side, F}
    CR           caps   {CMFB refresh capacitor, each side, F}
    VCM          bench  {common-mode reference, V}
    VRST         bench  {pixel reset supply, V}
}

# Text of model_params.svh from a dict of every parameter.
proc model::svh {params corner netlist} {
    set rule "// [string repeat = 77]"
    set lines [list $rule "// model_params.svh -- channel model parameters from the block runs" $rule]
    lappend lines "// Generated by scripts/model.tcl from the block runs of benches/model/ at" \
        "// corner $corner, $netlist. Run the model bench again to renew it." ""
    set group {}
    foreach {name run comment} $model::order {
        if {$run ne $group} {
            set title [dict get {bias "Bias" pixel "Pixel and column load" ota "OTA with its capacitors" caps "Capacitor network" bench "Bench references"} $run]
            if {$group ne {}} {
                lappend lines ""
            }
            lappend lines "// [string repeat - 77]" "// $title" "// [string repeat - 77]"
            set group $run
        }
        if {![dict exists $params $name]} {
            error "parameter $name was not made"
        }
        lappend lines [format "localparam real %-12s = %.9g;  // %s" $name [dict get $params $name] $comment]
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------
# Settled output of the settle read, the third of read_g4's four reads.
proc model::settled {path threshold} {
    lassign [read::events [wave::load $path] $threshold] time out reads
    read::expect $reads 4
    return [dict get [lindex $reads 2] sample]
}

# Compiles and runs the model through the read_g4 schedule.
proc model::model_read {root dir} {
    set sources [lsort [glob -directory [file join $root model] *.sv]]
    set binary [file join $dir model_read_g4.vvp]
    set output [file join $dir model_read_g4.dat]
    if {[catch {exec iverilog -g2012 -s read_g4_top -I $dir -I [file join $root model] \
            -o $binary {*}$sources [file join $root rtl sequencer.sv] 2>@1} message]} {
        error "the model does not compile: $message"
    }
    if {[catch {exec vvp -n $binary +out=$output 2>@1} message]} {
        error "the model run failed: $message"
    }
    if {[regexp -line {^(ERROR|FATAL).*$} $message line]} {
        error "the model run failed: $line"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc model::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc model::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDPIX SPICE_USERINIT_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root build sequencer.vvp]] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    set channel [open $env(SIGNOFF_NETLIST) r]
    set cells [read $channel]
    close $channel
    set netlist [expr {[regexp {pga_core, extracted} $cells] ? "pga_core extracted" : "pga_core schematic"}]

    # the transistor read runs beside the block runs
    set deck [file join $dir read_g4.sp]
    model::write $deck [model::cosim_links [model::deck [model::expand benches/read_g4.sp $root]] $dir]
    set transistors [open "|sh -c {cd '$dir' && exec ngspice -b read_g4.sp > read_g4.log 2>&1}" r]

    # block runs
    set params [dict create VCM 0.9 VRST 2.5]
    set extra [dict create]
    foreach name $model::blocks {
        set log [model::run_block $name $root $dir]
        switch $name {
            pixel {set made [model::pixel $dir $env(SIGNOFF_VDDPIX)]}
            ota   {set made [model::ota $dir $log]}
            caps  {set made [model::caps $log]}
            bias  {set made [model::bias $dir $vdd]}
        }
        dict for {key value} $made {
            if {[regexp {^[A-Z][A-Z0-9_]*$} $key]} {
                dict set params $key $value
            } else {
                dict set extra $key $value
            }
        }
    }
    model::write [file join $dir model_params.svh] [model::svh $params $env(SIGNOFF_CORNER) $netlist]

    # model read, then the transistor read once it ends
    set modelled [model::settled [model::model_read $root $dir] 0.5]
    if {[catch {close $transistors} message]} {
        error "the transistor read failed: $message"
    }
    set channel [open [file join $dir read_g4.log] r]
    model::check_log read_g4 [read $channel]
    close $channel
    set measured [model::settled [file join $dir read_g4.dat] [expr {$vdd / 2.0}]]

    # figures
    model::say agree_mv [expr {1e3 * abs($modelled - $measured)}]
    model::say model_sample_v $modelled
    model::say transistor_sample_v $measured
    set gains {}
    foreach setting {4 1} {
        set sum 0.0
        foreach side {P N} {
            set cf [dict get $params CF_$side]
            if {$setting == 1} {
                set cf [expr {$cf + [dict get $params CG_$side]}]
            }
            set sum [expr {$sum + [model::closed_gain [dict get $params CS_$side] $cf \
                [dict get $params CX_$side] [dict get $params CPED_$side] [dict get $params A0]]}]
        }
        model::say gain_g$setting [expr {$sum / 2.0}]
    }
    foreach {name run comment} $model::order {
        model::say param_[string tolower $name] [dict get $params $name]
        puts "  $name from the $run run, $comment"
    }
    dict for {key value} $extra {
        model::say $key $value
    }
}

if {[info script] eq $::argv0} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

# ==============================================================================
# pga_core.tcl -- drawn OTA and SC CMFB core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes, as in cells/ota.spice, cells/cmfb.spice and cells/tgate.spice
# ------------------------------------------------------------------------------
# W is the total width in um and nf the finger count, as in the schematic.
# Every device is drawn with the schematic's finger width W/nf, because the
# models' narrow-width terms make a mirror's current follow it, and its nf
# fingers are split into units of the fingers that its row gives. A re-size
# is an edit of this table. The precharge transmission gates xpop and xpon
# appear as their two devices.
#   name     model            W      L      nf
set sizes {
    xin1     nfet_01v8_lvt    30     0.5    6
    xin2     nfet_01v8_lvt    30     0.5    6
    xtailf   nfet_01v8        4      1      1
    xtailg   nfet_01v8        1      0.15   1
    xtailc   nfet_01v8        36     1      9
    xtails   nfet_01v8        9      0.15   9
    xsrcn    pfet_01v8        50     0.5    10
    xsrcp    pfet_01v8        50     0.5    10
    xswpn    pfet_01v8        20     0.15   10
    xswpp    pfet_01v8        20     0.15   10
    xcasn    pfet_01v8        80     1      10
    xcasp    pfet_01v8        80     1      10
    xcnn     nfet_01v8        20     1      5
    xcnp     nfet_01v8        20     1      5
    xsnkn    nfet_01v8        20     1      5
    xsnkp    nfet_01v8        20     1      5
    xswnn    nfet_01v8        5      0.15   5
    xswnp    nfet_01v8        5      0.15   5
    xsopn    nfet_01v8_lvt    0.42   0.15   1
    xsopp    pfet_01v8_lvt    0.42   0.35   1
    xsonn    nfet_01v8_lvt    0.42   0.15   1
    xsonp    pfet_01v8_lvt    0.42   0.35   1
    xscp     nfet_01v8_lvt    0.84   0.15   1
    xscn     nfet_01v8_lvt    0.84   0.15   1
    xscdp    nfet_01v8_lvt    0.42   0.15   1
    xscdn    nfet_01v8_lvt    0.42   0.15   1
    xrvpn    nfet_01v8_lvt    0.42   0.15   1
    xrvpp    pfet_01v8_lvt    0.42   0.35   1
    xrvnn    nfet_01v8_lvt    0.42   0.15   1
    xrvnp    pfet_01v8_lvt    0.42   0.35   1
    xrbp     nfet_01v8_lvt    0.84   0.15   1
    xrbn     nfet_01v8_lvt    0.84   0.15   1
    xpop.n   nfet_01v8_lvt    2.5    0.15   1
    xpop.p   pfet_01v8_lvt    5.5    0.35   1
    xpon.n   nfet_01v8_lvt    2.5    0.15   1
    xpon.p   pfet_01v8_lvt    5.5    0.35   1
    xpcm     nfet_01v8_lvt    0.84   0.15   1
    xpcmd    nfet_01v8_lvt    0.42   0.15   1
    xdop     nfet_01v8        1.3    0.15   1
    xdon     nfet_01v8        1.3    0.15   1
    xdcm     nfet_01v8        1.3    0.15   1
    xdlp     nfet_01v8        1.3    0.15   1
    xdln     nfet_01v8        1.3    0.15   1
    xdtp     nfet_01v8        1.3    0.15   1
    xdtn     nfet_01v8        1.3    0.15   1
}

# MIM capacitors, plate w and l in um
#   name     w      l
set caps {
    xccp     6.9    6.9
    xccn     6.9    6.9
    xcrp     4.85   4.85
    xcrn     4.85   4.85
}

# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------
#   name     drain    gate     source
set devices {
    xin1     foldn    inp      tail
    xin2     foldp    inn      tail
    xtailf   tail     vbn      fsrc
    xtailg   fsrc     en       vss
    xtailc   tail     cmfb     tsrc
    xtails   tsrc     en       vss
    xsrcn    psrcn    vbp      vdd
    xsrcp    psrcp    vbp      vdd
    xswpn    foldn    en_b     psrcn
    xswpp    foldp    en_b     psrcp
    xcasn    outn     vbcp     foldn
    xcasp    outp     vbcp     foldp
    xcnn     outn     vbcn     sinkn
    xcnp     outp     vbcn     sinkp
    xsnkn    sinkn    vbn      nsrcn
    xsnkp    sinkp    vbn      nsrcp
    xswnn    nsrcn    en       vss
    xswnp    nsrcp    en       vss
    xsopn    outp     crs      crlp
    xsopp    outp     crs_b    crlp
    xsonn    outn     crs      crln
    xsonp    outn     crs_b    crln
    xscp     cmfb     crs      crtp
    xscn     cmfb     crs      crtn
    xscdp    cmfb     crs_b    cmfb
    xscdn    cmfb     crs_b    cmfb
    xrvpn    vcm      crr      crlp
    xrvpp    vcm      crr_b    crlp
    xrvnn    vcm      crr      crln
    xrvnp    vcm      crr_b    crln
    xrbp     vbtail   crr      crtp
    xrbn     vbtail   crr      crtn
    xpop.n   vcm      pre      outp
    xpop.p   vcm      pre_b    outp
    xpon.n   vcm      pre      outn
    xpon.p   vcm      pre_b    outn
    xpcm     vbtail   pre      cmfb
    xpcmd    cmfb     pre_b    cmfb
    xdop     outp     pd       vss
    xdon     outn     pd       vss
    xdcm     cmfb     pd       vss
    xdlp     crlp     pd       vss
    xdln     crln     pd       vss
    xdtp     crtp     pd       vss
    xdtn     crtn     pd       vss
}

# MIM top plate first
#   name     top      bottom
set capnets {
    xcrn     crtn     crln
    xccn     cmfb     outn
    xccp     cmfb     outp
    xcrp     crtp     crlp
}

set ports {inp inn outp outn cmfb en en_b vbn vbp vbcn vbcp vcm vbtail
    pre pre_b crs crs_b crr crr_b pd pd_b vdd vss}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows bottom to top, each centred on the mirror axis (outn left, outp right).
# The input pair comes first, so no spine of another net passes its inputs.
# A row gives its well, fingers per unit, unit pattern and, optionally, its
# gate track order. In a pattern, "-" is a shorted dummy, NAME stands for all
# units of a device and NAME:lo or NAME:hi for the lower or upper half of
# them, and A|B interleaves two devices as ABBA BAAB, which mirrors onto
# itself with the sides swapped (A|B:lo and A|B:hi take halves). The switch
# rows carry each control's complement on the next track, with no contact,
# so the pair runs side by side across both rows.
#   name     well  fingers  pattern                                  gate tracks
set rows {
    inlow    n     1  {- xin1|xin2:lo -}  {vss inp vss inn vss}
    inhigh   n     1  {- xin2|xin1:hi -}  {vss inp vss inn vss}
    tail     n     1  {- xtailc:lo xtailf xtailc:hi -}  {}
    sink     n     1  {- xsnkn|xsnkp -}  {}
    ncas     n     1  {- xcnn|xcnp -}  {}
    nsw      n     1  {- xdon xdln xdtn xswnn xtails:lo xtailg xdcm xtails:hi xswnp xdtp xdlp xdop -}  {}
    swn      n     1  {- xpon.n xrbn xrvnn xsonn xscn xscdn xpcm xpcmd xscdp xscp xsopn xrvpn xrbp xpop.n -}  {crs crs_b crr crr_b pre pre_b}
    swp      p     1  {- xpon.p xrvnp xsonp xsopp xrvpp xpop.p -}  {crs_b crs crr_b crr pre_b pre}
    psrc     p     2  {- xsrcn|xsrcp -}  {}
    psw      p     1  {- xswpn|xswpp -}  {}
    pcas     p     2  {- xcasn|xcasp -}  {}
}

# Track order of the capacitor channel, mirrored about cmfb
set cap_tracks {outn crln crtn cmfb crtp crlp outp}

# Nets that run between VSS tracks wherever they have a track
set shielded {inp inn cmfb}

# outn-side nets and their outp-side twins; a row's source and drain tracks
# put the first below the shared nets and the twins above, in mirror order
set twins {outn outp foldn foldp sinkn sinkp nsrcn nsrcp psrcn psrcp crln crlp crtn crtp}

# Vertical met3 spines over the rows, from the axis outward, each running
# only between its lowest and highest track. The inputs and cmfb sit between
# VSS spines. Nets of one side come after the nets that serve only one side,
# and the switch controls, each beside its complement, take mirrored places
# on both sides. Bias lines enter at the far left.
set spines_left  {vss inp vss cmfb vss tail fsrc tsrc vcm foldn psrcn sinkn nsrcn
    outn crln crtn pre pre_b crs crs_b crr crr_b vdd vss vbtail vbcp vbp vbcn vbn}
set spines_right {vss inn vss cmfb vss en en_b pd vcm foldp psrcp sinkp nsrcp
    outp crlp crtp pre pre_b crs crs_b crr crr_b vdd vss pd_b}

set out build/layout/pga_core.gds

# ------------------------------------------------------------------------------
# Grid and drawing helpers (internal units, 5 nm)
# ------------------------------------------------------------------------------
proc u {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# via1 on a vertical met1 stub and a horizontal met2 track
proc via1 {x y} {
    rect metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect metal2 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect via1   [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-40}] [expr {$y-32}] [expr {$x+40}] [expr {$y+32}]
    rect metal3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect via2   [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    rect metal4 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    rect via3   [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}

# ------------------------------------------------------------------------------
# Pitches (internal units)
# ------------------------------------------------------------------------------
set track_pitch 100
set track_half  32
set spine_pitch 140
set spine_half  40
set unit_gap    [u 0.7]
set stripe      58
set tap_height  100

# ------------------------------------------------------------------------------
# Tables to arrays
# ------------------------------------------------------------------------------
foreach {name model w l nf} $sizes {
    set size_model($name) $model
    set size_w($name) $w
    set size_l($name) $l
    set size_nf($name) $nf
}
foreach {name drain gate source} $devices {
    set dev_d($name) $drain
    set dev_g($name) $gate
    set dev_s($name) $source
    if {![info exists size_w($name)]} { error "device $name has no size" }
}

# unit counts: a device's fingers over the fingers of a unit in its row
foreach {row well fingers pattern order} $rows {
    foreach token $pattern {
        foreach name [split [lindex [split $token :] 0] |] {
            if {$name eq "-"} continue
            if {![info exists dev_d($name)]} { error "row $row: unknown device $name" }
            if {$size_nf($name) % $fingers != 0} {
                error "row $row: $name has $size_nf($name) fingers, not a multiple of $fingers"
            }
            set units($name) [expr {$size_nf($name) / $fingers}]
        }
    }
}
foreach name [array names dev_d] {
    if {![info exists units($name)]} { error "device $name is not placed" }
}

proc part {name half} {
    global units
    set n $units($name)
    switch -- $half {
        lo      { return [expr {$n / 2}] }
        hi      { return [expr {$n - $n / 2}] }
        default { return $n }
    }
}

# a row's pattern as one device name (or "-") per unit
proc expand {pattern} {
    set out {}
    foreach token $pattern {
        lassign [split $token :] names half
        set names [split $names |]
        if {[llength $names] == 1} {
            set name [lindex $names 0]
            set count [expr {$name eq "-" ? 1 : [part $name $half]}]
            for {set i 0} {$i < $count} {incr i} { lappend out $name }
            continue
        }
        # ABBA repeated over the first half, then the first half reversed
        # with the two devices swapped
        lassign $names a b
        set n [part $a $half]
        if {[part $b $half] != $n} { error "$a and $b differ in units" }
        set first {}
        for {set i 0} {$i < $n} {incr i} {
            lappend first [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
        }
        set second {}
        foreach name [lreverse $first] { lappend second [expr {$name eq $a ? $b : $a}] }
        set out [concat $out $first $second]
    }
    return $out
}

foreach {row well fingers pattern order} $rows {
    foreach name [expand $pattern] { if {$name ne "-"} { incr placed($name) } }
}
foreach name [array names dev_d] {
    if {$placed($name) != $units($name)} {
        error "device $name: $placed($name) units placed, $units($name) needed"
    }
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------
drc off
snap internal
load pga_core -silent

# net -> list of {y, contact x list} track records, filled while drawing
array set tracks {}
set serial 0

proc shield {nets} {
    global shielded
    set out {}
    foreach net $nets {
        if {[lsearch $shielded $net] >= 0} {
            if {[lindex $out end] ne "vss"} { lappend out vss }
            lappend out $net vss
        } elseif {$net ne "vss" || [lindex $out end] ne "vss"} {
            lappend out $net
        }
    }
    return $out
}

proc mirror_order {nets} {
    global twins
    set low {}
    set shared {}
    set high {}
    foreach net $nets {
        set i [lsearch $twins $net]
        if {$i < 0} {
            lappend shared $net
        } elseif {$i % 2 == 0} {
            lappend low $net
            lappend high [lindex $twins [expr {$i + 1}]]
        }
    }
    foreach net $nets {
        set i [lsearch $twins $net]
        if {$i >= 0 && $i % 2 == 1 && [lsearch $high $net] < 0} {
            error "net $net has no outn-side twin in its row"
        }
    }
    return [concat $low $shared [lreverse $high]]
}

proc place_mos {model name x_diff y_diff w l nf} {
    set pmos [string match pfet* $model]
    set x0 [expr {$x_diff - ($pmos ? 36 : 0)}]
    set y0 [expr {$y_diff - ($pmos ? 62 : 26)}]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf $nf guard 0 topc 1 botc 0
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
set y [u 1.0]
set row_xmax 0
set nwell_rows {}

foreach {row well fingers pattern order} $rows {
    set supply [expr {$well eq "p" ? "vdd" : "vss"}]

    # unit geometry
    set unit_list {}
    set pattern [expand $pattern]
    set n [llength $pattern]
    for {set i 0} {$i < $n} {incr i} {
        set token [lindex $pattern $i]
        set ref $token
        if {$token eq "-"} {
            set ref [lindex $pattern [expr {$i == 0 ? 1 : $i - 1}]]
        }
        set l $size_l($ref)
        if {$l < 0.3 && $fingers != 1} {
            error "row $row: short gates need one finger a unit (staggered contacts)"
        }
        set total [u $size_w($ref)]
        # fingers on the 10 nm grid, as the generator rounds them
        set finger [expr {2 * int(round(double($total) / (2 * $size_nf($ref))))}]
        if {abs($finger * $size_nf($ref) - $total) > 0.005 * $total} {
            error "row $row: $ref width $size_w($ref) does not split on the grid"
        }
        if {$finger < 84} { error "row $row: $ref finger under 0.42 um" }
        set nf [expr {$token eq "-" ? 1 : $fingers}]
        set width [expr {$nf * [u $l] + ($nf + 1) * $stripe}]
        lappend unit_list [list $token $ref $size_model($ref) $finger [u $l] $nf $width]
    }

    # tracks: source and drain nets below, gate nets above
    set sd_nets {}
    set gate_nets $order
    foreach unit $unit_list {
        lassign $unit token ref
        if {$token eq "-"} continue
        foreach net [list $dev_s($ref) $dev_d($ref)] {
            if {$net ne $supply && [lsearch $sd_nets $net] < 0} { lappend sd_nets $net }
        }
        if {[lsearch $gate_nets $dev_g($ref)] < 0} { lappend gate_nets $dev_g($ref) }
    }

    set sd_nets [shield [mirror_order $sd_nets]]
    set gate_nets [shield $gate_nets]

    set tap_y $y
    set y_track0 [expr {$tap_y + $tap_height + 60 + $track_half}]
    set i 0
    foreach net $sd_nets {
        set track_y($row,$net) [expr {$y_track0 + $i * $track_pitch}]
        set track_x($row,$net) {}
        incr i
    }
    set y_diff [expr {$y_track0 + [llength $sd_nets] * $track_pitch + 40}]

    # units, left to right about x = 0
    set total_width [expr {([llength $unit_list] - 1) * $unit_gap}]
    foreach unit $unit_list { incr total_width [lindex $unit 6] }
    set x [expr {-($total_width / 2)}]
    set row_x1 $x
    set top_gate 0
    set gate_stubs {}
    foreach unit $unit_list {
        lassign $unit token ref model finger l nf width
        set name [string map {. _} [expr {$token eq "-" ? "dummy[incr serial]" : "${ref}_[incr serial]"}]]
        place_mos $model $name $x $y_diff [expr {$finger / 200.0}] [expr {$l / 200.0}] $nf
        set y_top [expr {$y_diff + $finger}]
        set top_gate [expr {max($top_gate, $y_top + 100)}]

        # gate bar over the poly contacts
        rect metal1 [expr {$x + 29}] [expr {$y_top + 32}] \
            [expr {$x + $width - 29}] [expr {$y_top + 100}]

        if {$token eq "-"} {
            # dummy: gate, source and drain tied to the supply strip
            rect metal1 $x [expr {$tap_y + 21}] [expr {$x + $width}] [expr {$y_top + 100}]
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$x + $stripe / 2 + $k * ($l + $stripe)}]
                set net [expr {$k % 2 == 0 ? $dev_s($ref) : $dev_d($ref)}]
                if {$net eq $supply} {
                    rect metal1 [expr {$xs - 23}] [expr {$tap_y + 21}] [expr {$xs + 23}] [expr {$y_diff + 10}]
                } else {
                    set ty $track_y($row,$net)
                    rect metal1 [expr {$xs - 23}] [expr {$ty - 32}] [expr {$xs + 23}] [expr {$y_diff + 10}]
                    via1 $xs $ty
                    lappend track_x($row,$net) $xs
                }
            }
            lappend gate_stubs [list [expr {$x + $width / 2}] $y_top $dev_g($ref)]
        }
        set x [expr {$x + $width + $unit_gap}]
    }
    set row_x2 [expr {$x - $unit_gap}]
    set row_xmax [expr {max($row_xmax, $row_x2, -$row_x1)}]

    # gate tracks and stubs
    set y_gate0 [expr {$top_gate + 60 + $track_half}]
    set i 0
    foreach net $gate_nets {
        set track_y($row,$net) [expr {$y_gate0 + $i * $track_pitch}]
        set track_x($row,$net) {}
        incr i
    }
    foreach stub $gate_stubs {
        lassign $stub xg y_top net
        set ty $track_y($row,$net)
        rect metal1 [expr {$xg - 23}] [expr {$y_top + 60}] [expr {$xg + 23}] [expr {$ty + 32}]
        via1 $xg $ty
        lappend track_x($row,$net) $xg
    }
    set y_next [expr {$y_gate0 + [llength $gate_nets] * $track_pitch + 60}]

    # supply tap strip
    set tx1 [expr {$row_x1 - 60}]
    set tx2 [expr {$row_x2 + 60}]
    set tap_layer [expr {$well eq "p" ? "nsubdiff" : "psubdiff"}]
    set tap_cont  [expr {$well eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $tap_layer $tx1 $tap_y $tx2 [expr {$tap_y + $tap_height}]
    rect locali [expr {$tx1 + 8}] [expr {$tap_y + 33}] [expr {$tx2 - 8}] [expr {$tap_y + 67}]
    rect $tap_cont [expr {$tx1 + 24}] [expr {$tap_y + 33}] [expr {$tx2 - 24}] [expr {$tap_y + 67}]
    rect metal1 $tx1 [expr {$tap_y + 21}] $tx2 [expr {$tap_y + 79}]
    rect viali [expr {$tx1 + 40}] [expr {$tap_y + 33}] [expr {$tx2 - 40}] [expr {$tap_y + 67}]
    lappend supply_strips($supply) [list [expr {$tap_y + 50}] $tx1 $tx2]

    foreach net [concat $sd_nets $gate_nets] {
        lappend tracks($net) [list $track_y($row,$net) $track_x($row,$net)]
    }
    puts "row $row: y [expr {$tap_y / 200.0}] to [expr {$y_next / 200.0}] um"
    if {$well eq "p"} { lappend nwell_rows [list $tap_y $y_next $tx1 $tx2] }
    set y $y_next
}

# one well over every PMOS row
if {[llength $nwell_rows] > 0} {
    set wy1 [lindex $nwell_rows 0 0]
    set wy2 [lindex $nwell_rows end 1]
    set wx1 0
    set wx2 0
    foreach r $nwell_rows {
        set wx1 [expr {min($wx1, [lindex $r 2])}]
        set wx2 [expr {max($wx2, [lindex $r 3])}]
    }
    rect nwell [expr {$wx1 - 60}] [expr {$wy1 - 60}] [expr {$wx2 + 60}] $wy2
}

# ------------------------------------------------------------------------------
# Capacitors above the rows, with their own track channel
# ------------------------------------------------------------------------------
set cap_nets [shield $cap_tracks]
set y_cap_track0 [expr {$y + 60 + $track_half}]
set i 0
foreach net $cap_nets {
    set track_y(caps,$net) [expr {$y_cap_track0 + $i * $track_pitch}]
    set track_x(caps,$net) {}
    incr i
}
set y_caps [expr {$y_cap_track0 + [llength $cap_nets] * $track_pitch + [u 2.0]}]

set cap_width 0
foreach {name top bottom} $capnets {
    foreach {cname w l} $caps { if {$cname eq $name} { set cap_w($name) $w; set cap_l($name) $l } }
    incr cap_width [expr {[u $cap_w($name)] + 372 + [u 2.0]}]
}
set x [expr {-(($cap_width - [u 2.0]) / 2)}]
set cap_top 0
set cap_terminals {}
foreach {name top bottom} $capnets {
    set w [u $cap_w($name)]
    set l [u $cap_l($name)]
    box values $x $y_caps $x $y_caps
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_w($name) l $cap_l($name)
    set ox [expr {$x + $w / 2 + 186}]
    set oy [expr {$y_caps + $l / 2 + 40}]
    set mim_bottom [expr {$oy - $l / 2}]
    set cap_top [expr {max($cap_top, $oy + $l / 2 + 40)}]

    # top plate strap (met4) and the kit's bottom plate strip (met4), which
    # faces outward on both sides
    set xt [expr {$ox - 146}]
    set xb [expr {$ox + $w / 2 - 146 + 280}]
    if {$ox < 0} {
        select cell $name
        sideways
        select clear
        set xt [expr {2 * $ox - $xt}]
        set xb [expr {2 * $ox - $xb}]
    }
    foreach {xs net y_end} [list $xt $top [expr {$mim_bottom + 200}] \
                                $xb $bottom [expr {$mim_bottom}]] {
        set ty $track_y(caps,$net)
        rect metal4 [expr {$xs - 48}] [expr {$ty + 100}] [expr {$xs + 48}] $y_end
        via3 $xs [expr {$ty + 100}]
        rect metal3 [expr {$xs - 40}] [expr {$ty - 40}] [expr {$xs + 40}] [expr {$ty + 100}]
        via2 $xs $ty
        lappend track_x(caps,$net) $xs
        lappend cap_terminals $xs
    }
    set x [expr {$x + $w + 372 + [u 2.0]}]
}
foreach net $cap_nets {
    lappend tracks($net) [list $track_y(caps,$net) $track_x(caps,$net)]
}

# ------------------------------------------------------------------------------
# Spines and tracks
# ------------------------------------------------------------------------------
# slots on the pitch, skipping the columns of the capacitor straps' met3
proc spine_slots {nets sign} {
    global spine_pitch spine_xs cap_terminals
    set x [expr {$spine_pitch / 2}]
    foreach net $nets {
        while 1 {
            set free 1
            foreach xt $cap_terminals {
                if {abs($sign * $x - $xt) < 150} { set free 0 }
            }
            if {$free} break
            incr x $spine_pitch
        }
        lappend spine_xs($net) [expr {$sign * $x}]
        set last $x
        incr x $spine_pitch
    }
    return $last
}
set x_left  [expr {-max([spine_slots $spines_left -1] + 200, $row_xmax + 60)}]
set x_right [expr {max([spine_slots $spines_right 1] + 200, $row_xmax + 60)}]
set y_bottom 0

foreach net [lsort [array names tracks]] {
    if {![info exists spine_xs($net)]} {
        if {[llength $tracks($net)] > 1 || [lsearch $ports $net] >= 0} {
            error "net $net needs a spine"
        }
    }
    foreach record $tracks($net) {
        lassign $record ty xs
        set all $xs
        if {[info exists spine_xs($net)]} { set all [concat $all $spine_xs($net)] }
        set tx1 [expr {[tcl::mathfunc::min {*}$all] - 60}]
        set tx2 [expr {[tcl::mathfunc::max {*}$all] + 60}]
        rect metal2 $tx1 [expr {$ty - $track_half}] $tx2 [expr {$ty + $track_half}]
        if {[info exists spine_xs($net)]} {
            foreach sx $spine_xs($net) {
                via2 $sx $ty
                lappend spine_ys($net) $ty
            }
        }
    }
}

# supply strips reach their spines in met1, then via1 and via2 up
foreach net {vss vdd} {
    foreach record $supply_strips($net) {
        lassign $record ty x1 x2
        set all [concat $x1 $x2 $spine_xs($net)]
        rect metal1 [expr {[tcl::mathfunc::min {*}$all] - 60}] [expr {$ty - 29}] \
            [expr {[tcl::mathfunc::max {*}$all] + 60}] [expr {$ty + 29}]
        foreach sx $spine_xs($net) {
            # via1 beside via2, on the row side
            set xv [expr {$sx < 0 ? $sx + 70 : $sx - 70}]
            rect metal2 [expr {min($sx, $xv) - 40}] [expr {$ty - 32}] [expr {max($sx, $xv) + 40}] [expr {$ty + 32}]
            rect via1 [expr {$xv - 26}] [expr {$ty - 26}] [expr {$xv + 26}] [expr {$ty + 26}]
            via2 $sx $ty
            lappend spine_ys($net) $ty
        }
    }
}

foreach net [array names spine_xs] {
    set ys {}
    if {[info exists spine_ys($net)]} { set ys $spine_ys($net) }
    if {[llength $ys] == 0} {
        if {[lsearch $ports $net] < 0} { error "spine $net connects nothing" }
        lappend ys $y_bottom
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 40, $y1 + 200)}]
    foreach sx $spine_xs($net) {
        rect metal3 [expr {$sx - $spine_half}] [expr {$y1 - 40}] [expr {$sx + $spine_half}] $y2
    }
    set spine_foot($net) [expr {$y1 - 40}]
}

# ------------------------------------------------------------------------------
# Ports, labelled on met3 at the foot of their spines
# ------------------------------------------------------------------------------
foreach net $ports {
    set sx [lindex $spine_xs($net) 0]
    set y1 $spine_foot($net)
    box values [expr {$sx - $spine_half}] $y1 [expr {$sx + $spine_half}] [expr {$y1 + 80}]
    label $net c metal3
    port make
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
puts "pga_core: [expr {($x_right - $x_left) / 200.0}] x [expr {($cap_top - $y_bottom) / 200.0}] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt

# ==============================================================================
# synth.tcl -- sequencer to sky130_fd_sc_hd and transistor SPICE
# ==============================================================================

set top      sequencer
set source   rtl/sequencer.sv
set build    build
set kit      $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty  $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells    $kit/spice/sky130_fd_sc_hd.spice
set netlist  $build/${top}_gl.v
set spice    $build/${top}_gl.spice

set dont_use {*probe* *lpflow* *clkdly* *dlygate* *dlymetal*}
set avoid    {}
foreach pattern $dont_use { lappend avoid -dont_use $pattern }

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang $source --top $top
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean -purge

# tie cells and explicit buffers, so that the netlist holds no assign
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build/${top}_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist

# ------------------------------------------------------------------------------
# Kit cell port orders
# ------------------------------------------------------------------------------
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set kit_text [read_text $cells]
array set kit_ports {}
array set kit_body {}
foreach {whole name ports} [regexp -all -inline -line {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$} $kit_text] {
    set kit_ports($name) [string trim $ports]
}

proc kit_subckt {text name} {
    set start [string first ".subckt $name " $text]
    set end   [string first ".ends" $text $start]
    return [string range $text $start [expr {$end + 4}]]
}

# ------------------------------------------------------------------------------
# Verilog netlist to SPICE
# ------------------------------------------------------------------------------
proc spice_net {net} {
    set net [string trim $net]
    set net [string trimleft $net "\\"]
    return [string map {[ _ ] "" . _ $ _} $net]
}

set verilog [read_text $netlist]
if {[regexp {\massign\M} $verilog]} {
    error "synth.tcl: $netlist still holds an assign"
}

regexp "module\\s+$top\\s*\\((\[^)\]*)\\)" $verilog -> header
set ports {}
foreach port [split $header ","] {
    lappend ports [spice_net $port]
}
set wanted {clk pd row g4 s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk s_g4 valid}
if {[lsort $ports] ne [lsort $wanted]} {
    error "synth.tcl: netlist ports are $ports"
}

set lines {}
set used {}
set unconnected 0
set pattern {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);}
foreach {whole cell instance pins} [regexp -all -inline $pattern $verilog] {
    if {![info exists kit_ports($cell)]} {
        error "synth.tcl: $cell is not in $cells"
    }
    array unset pin_net
    foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $pins] {
        set pin_net($pin) [spice_net $net]
    }
    set nodes {}
    foreach pin $kit_ports($cell) {
        switch -- $pin {
            VPWR - VPB { lappend nodes vdd }
            VGND - VNB { lappend nodes vss }
            default {
                if {[info exists pin_net($pin)] && $pin_net($pin) ne ""} {
                    lappend nodes $pin_net($pin)
                } else {
                    lappend nodes nc[incr unconnected]
                }
            }
        }
    }
    lappend lines "x[spice_net $instance] [join $nodes] $cell"
    if {$cell ni $used} { lappend used $cell }
}

set handle [open $spice w]
puts $handle "* =============================================================================="
puts $handle "* ${top}_gl.spice -- synthesised sequencer, sky130_fd_sc_hd at tt"
puts $handle "* =============================================================================="
puts $handle "* Written by scripts/synth.tcl from $source."
puts $handle ""
foreach cell [lsort $used] {
    puts $handle [kit_subckt $kit_text $cell]
    puts $handle ""
}
puts $handle ".subckt $top $wanted vdd vss"
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends $top"
close $handle

puts "synth.tcl: [llength $lines] cells written to $spice"

# ----------------------------------------------------------------------
# saulock_core.tcl  drawn core: bank, oscillator, slicer and driver
# ----------------------------------------------------------------------

# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc saulock_core.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here saulock_bank.tcl]
source [file join $here saulock_osc.tcl]
source [file join $here saulock_slicer.tcl]

draw_saulock_bank
draw_saulock_osc
draw_saulock_slicer

units microns
snap internal

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}


# A wire of width w along a straight run from x1 y1 to x2 y2.
proc wire {layer w x1 y1 x2 y2} {
    set half [expr {$w / 2.0}]
    draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Cuts are painted last, because metal painted over a cut replaces it.
set cuts {}
array set via_rule {
    mcon {0.17 0.17 0.29 locali metal1}
    via1 {0.26 0.32 0.32 metal1 metal2}
    via2 {0.28 0.40 0.40 metal2 metal3}
    via3 {0.32 0.44 0.44 metal3 metal4}
}

# An array of cuts of kind filling w by h around x y, with its pads.
proc via {kind x y {w 0} {h 0}} {
    global cuts via_rule
    lassign $via_rule($kind) cut lower_pad upper_pad lower upper
    set w [expr {max($w, $cut)}]
    set h [expr {max($h, $cut)}]
    foreach layer [list $lower $upper] pad [list $lower_pad $upper_pad] {
        set margin [expr {($pad - $cut) / 2.0}]
        draw::rect $layer [expr {$x - $w / 2 - $margin}] [expr {$y - $h / 2 - $margin}] \
            [expr {$x + $w / 2 + $margin}] [expr {$y + $h / 2 + $margin}]
    }
    lappend cuts [list $kind [expr {$x - $w / 2}] [expr {$y - $h / 2}] \
        [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
}

proc stack {from to x y {w 0} {h 0}} {
    set order {mcon via1 via2 via3}
    foreach kind [lrange $order [lsearch $order $from] [lsearch $order $to]] {
        via $kind $x $y $w $h
    }
}

# Centres of the port labels of each cell, in the cell's own um, read
# before anything is placed, because findlabel stops finding them once
# the cells are instances of the core.
proc read_pins {cell names} {
    global pins
    load $cell
    foreach name $names {
        box 0um 0um 0um 0um
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
            error "no port label $name in $cell"
        }
        dict set pins $cell $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
}

proc pin {cell name} {
    global pins
    return [dict get $pins $cell $name]
}

proc size {cell} {
    load $cell
    select top cell
    return [box values]
}

# Places cell with its lower-left corner at x y.
proc place {cell name x y {turn ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$turn eq "sideways"} {
        sideways
    }
    select cell $name
    lassign [box values] x1 y1
    move e [um [expr {$x - [string trimright $x1 um]}]]
    move n [um [expr {$y - [string trimright $y1 um]}]]
    select clear
}

proc label_port {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set pins [dict create]
read_pins saulock_bank   {vdd vss tank_p tank_n code4 code3 code2 code1 code0}
read_pins saulock_osc    {vdd vss rf iref_osc iref_inj osc_en inj_en}
read_pins saulock_slicer {vdd vss en in out}
lassign [size saulock_bank]   - - bank_width bank_height
lassign [size saulock_osc]    - - osc_width osc_height
lassign [size saulock_slicer] - - slicer_width slicer_height

cellname create saulock_core
load saulock_core
set driver_width 5.06
set tap_width    0.46

set gap     6.0
set centre  [expr {$bank_width / 2.0}]
set channel [expr {$bank_height + $gap / 2.0}]
set osc_x   [expr {round(($centre - $osc_width / 2.0) * 200) / 200.0}]
set osc_y   [expr {$bank_height + $gap}]
set top     [expr {$osc_y + $osc_height}]

# The slicer is turned so that its input faces the tank, and sits with
# that input on the channel between bank and oscillator.
lassign [pin saulock_slicer in] - slicer_in_y
set slicer_x [expr {-8.0 - $slicer_width}]
set slicer_y [expr {round(($channel - $slicer_in_y) * 200) / 200.0}]

place saulock_bank   bank   0 0
place saulock_osc    osc    $osc_x $osc_y
place saulock_slicer slicer $slicer_x $slicer_y sideways

# Driver row, turned so that its input faces the slicer, and its tap on
# the left. A kit cell's bounding box is wider than its abutment box, so
# both are placed by their origins: the driver's at its right edge.
proc place_origin {cell name x y {turn ""}} {
    lassign [size $cell] x1 y1 x2 y2
    load saulock_core
    if {$turn eq "sideways"} {
        place $cell $name [expr {$x - $x2}] [expr {$y + $y1}] sideways
    } else {
        place $cell $name [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

lassign [pin saulock_slicer out] - slicer_out_y
set out_y        [expr {$slicer_y + $slicer_out_y}]
set driver_right [expr {$slicer_x - 4.0}]
set driver_x     [expr {$driver_right - $driver_width}]
set driver_y     [expr {round(($out_y - 0.895) * 200) / 200.0}]
place_origin sky130_fd_sc_hd__clkbuf_8      driver $driver_right $driver_y sideways
place_origin sky130_fd_sc_hd__tapvpwrvgnd_1 tap    [expr {$driver_x - $tap_width}] $driver_y

# pin positions in the core
proc at {cell name x y {mirror 0} {width 0}} {
    lassign [pin $cell $name] px py
    if {$mirror} {
        set px [expr {$width - $px}]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# ----------------------------------------------------------------------
# Supply rings
# ----------------------------------------------------------------------

set left   [expr {$driver_x - $tap_width - 6.0}]
set right  [expr {$bank_width + 4.0}]
set bottom -4.0
set upper  [expr {$top + 4.0}]
set ring   3.0
set space  2.0

# inner ring vdd, outer ring vss
set rings [dict create]
foreach {net offset} [list vdd 0.0 vss [expr {$ring + $space}]] {
    set x1 [expr {$left - $offset - $ring}]
    set x2 [expr {$right + $offset + $ring}]
    set y1 [expr {$bottom - $offset - $ring}]
    set y2 [expr {$upper + $offset + $ring}]
    draw::rect metal3 $x1 $y1 [expr {$x1 + $ring}] $y2
    draw::rect metal3 [expr {$x2 - $ring}] $y1 $x2 $y2
    draw::rect metal3 $x1 $y1 $x2 [expr {$y1 + $ring}]
    draw::rect metal3 $x1 [expr {$y2 - $ring}] $x2 $y2
    dict set rings $net [list $x1 $y1 $x2 $y2]
}

# A metal2 stub from a pin straight down or up to a ring, with its vias.
proc to_ring {net x y side} {
    global rings ring
    lassign [dict get $rings $net] x1 y1 x2 y2
    if {$side eq "down"} {
        set end [expr {$y1 + $ring / 2.0}]
    } else {
        set end [expr {$y2 - $ring / 2.0}]
    }
    wire metal2 1.0 $x $y $x $end
    via via2 $x $end 1.0 1.0
}

# A metal2 stub from a pin out past both rings, labelled as a port.
set outside [expr {$ring * 2 + $space + 3.0}]
proc to_port {name x y side index} {
    global bottom upper outside
    if {$side eq "down"} {
        set end [expr {$bottom - $outside}]
    } else {
        set end [expr {$upper + $outside}]
    }
    wire metal2 0.5 $x $y $x $end
    label_port $name metal2 $x $end $index
}

# ----------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------

foreach {net index} {tank_p 2 tank_n 3} {
    lassign [at saulock_bank $net 0 0] x
    wire metal4 4.0 $x [expr {$bank_height - 0.5}] $x [expr {$osc_y + 0.5}]
    label_port $net metal4 $x $channel $index
}

# tank_p to the slicer input along the channel
lassign [at saulock_bank tank_p 0 0] tank_x
lassign [at saulock_slicer in $slicer_x $slicer_y 1 $slicer_width] in_x in_y
wire metal2 0.5 $in_x $channel $tank_x $channel
stack via2 via3 $tank_x $channel 0.5 0.5

# ----------------------------------------------------------------------
# Bank and oscillator pins
# ----------------------------------------------------------------------

foreach net {vdd vss} {
    to_ring $net {*}[at saulock_bank $net 0 0] down
    to_ring $net {*}[at saulock_osc $net $osc_x $osc_y] up
}
foreach {net index} {code4 9 code3 10 code2 11 code1 12 code0 13} {
    to_port $net {*}[at saulock_bank $net 0 0] down $index
}
foreach {net index} {rf 4 iref_osc 5 iref_inj 6 osc_en 7 inj_en 8} {
    to_port $net {*}[at saulock_osc $net $osc_x $osc_y] up $index
}

# ----------------------------------------------------------------------
# Slicer and driver
# ----------------------------------------------------------------------

foreach net {vdd vss} {
    to_ring $net {*}[at saulock_slicer $net $slicer_x $slicer_y 1 $slicer_width] down
}

# en joins osc_en above the oscillator: down from the slicer, out to
# the left, up beside the cells and across on metal3
lassign [at saulock_slicer en $slicer_x $slicer_y 1 $slicer_width] en_x en_y
lassign [at saulock_osc osc_en $osc_x $osc_y] osc_en_x osc_en_y
set en_turn [expr {$slicer_y - 3.0}]
set en_side [expr {$left + 1.5}]
set en_top  [expr {$top + 2.0}]
wire metal2 0.5 $en_x $en_y $en_x $en_turn
via via2 $en_x $en_turn
wire metal3 0.5 $en_x $en_turn $en_side $en_turn
via via2 $en_side $en_turn
wire metal2 0.5 $en_side $en_turn $en_side $en_top
via via2 $en_side $en_top
wire metal3 0.5 $en_side $en_top $osc_en_x $en_top
via via2 $osc_en_x $en_top

# Slicer output to the driver input, labelled osc_clk. The driver's
# contacts land on the solid parts of its A and X local interconnect.
lassign [at saulock_slicer out $slicer_x $slicer_y 1 $slicer_width] out_x out_y
set input_x [expr {$driver_right - 0.2425}]
set input_y [expr {$driver_y + 0.895}]
wire metal2 0.4 $out_x $out_y $input_x $out_y
stack mcon via1 $input_x $input_y
wire metal2 0.4 $input_x $out_y $input_x $input_y
label_port osc_clk metal2 [expr {($out_x + $input_x) / 2.0}] $out_y 14

# driver output down past the rings as clk_out
set output_x [expr {$driver_right - 4.245}]
set output_y [expr {$driver_y + 1.2}]
stack mcon via1 $output_x $output_y
to_port clk_out $output_x $output_y down 15

# driver rails
set rail_x [expr {$driver_x + 2.5}]
via via1 $rail_x [expr {$driver_y + 2.72}] 0.8 0.26
to_ring vdd $rail_x [expr {$driver_y + 2.72}] up
via via1 $rail_x $driver_y 0.8 0.26
to_ring vss $rail_x $driver_y down

# supply ports on the rings
foreach {net index} {vdd 0 vss 1} {
    lassign [dict get $rings $net] x1 y1
    label_port $net metal3 [expr {$x1 + $ring / 2.0}] [expr {$y1 + $ring * 2}] $index
}

# ----------------------------------------------------------------------
# Cuts and output
# ----------------------------------------------------------------------

foreach cut $cuts {
    lassign $cut kind x1 y1 x2 y2
    draw::rect $kind $x1 $y1 $x2 $y2
}

select top cell
save saulock_core
writeall force saulock_core
gds write saulock_core.gds
quit -noprompt

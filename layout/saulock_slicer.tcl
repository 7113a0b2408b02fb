# ----------------------------------------------------------------------
# saulock_slicer.tcl  drawn oscillator slicer: coupling, chain and clamps
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_saulock_slicer {} {
    set units_before [lindex [units] 0]
    units microns
    draw::fresh saulock_slicer

    # ------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------

    # Vias are only collected here and painted at the end, because a
    # wire or pad painted over a cut replaces it.
    set vias {}
    set via {{kind x y} {
        upvar 1 vias vias
        lappend vias [list $kind $x $y]
    }}

    set sizes {
        via1  {0.26  0.32  metal1  metal2}
        via2  {0.28  0.40  metal2  metal3}
        via3  {0.32  0.44  metal3  metal4}
    }
    set square {{layer x y size} {
        set half [expr {$size / 2.0}]
        box [format %.3f [expr {$x - $half}]]um [format %.3f [expr {$y - $half}]]um \
            [format %.3f [expr {$x + $half}]]um [format %.3f [expr {$y + $half}]]um
        paint $layer
    }}

    # Places a generated device with the centre of its guard ring at x y.
    set place {{name model x y parameters {turn 0}} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$model $name {*}$parameters
        select cell $name
        if {$turn} {
            clockwise 90
            select cell $name
        }
        set bounds [box values]
        set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
        set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
        move e [format %.3f $dx]um
        move n [format %.3f $dy]um
        select clear
    }}

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    # rows, tracks and columns
    set ring_p      0.600
    set ring_n     10.000
    set track_en    3.000
    set track_gate  5.000
    set track_out   6.500
    set gap         0.400
    set right_edge 33.000

    set column(a)   13.200
    set column(1)   15.875
    set column(b)   18.125
    set column(2)   20.375
    set column(c)   22.625
    set column(3)   24.790
    set column(4)   26.955
    set column(5)   29.120
    set column(6)   31.300

    set cap_x        6.830
    set cap_y        5.000
    set resistor_x  [expr {$column(1) + 7.850}]
    set resistor_y  [expr {$ring_n + $gap + 2.070}]
    set vss_x       23.700
    set vdd_x       $column(4)
    set en_x        $column(a)

    # ------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------

    # Drain sides face the next stage. The clamps have their drains on
    # the left, towards the node they hold.
    set devices {
        mc1   pfet_01v8      0.42  1     a  p  left
        mp1   pfet_01v8_lvt  2.5   0.35  1  p  right
        mc2   pfet_01v8      0.42  0.15  b  p  left
        mp2   pfet_01v8_lvt  1.26  0.35  2  p  right
        mc3   pfet_01v8      0.42  0.15  c  p  left
        mp3   pfet_01v8      1     0.18  3  p  right
        mp4   pfet_01v8      2     0.15  4  p  right
        mp5a  pfet_01v8      2.6   0.18  5  p  right
        mp5b  pfet_01v8      2.6   0.18  6  p  right
        mf1   nfet_01v8      3     0.15  a  n  right
        mn1   nfet_01v8_lvt  1.26  0.15  1  n  right
        mf2   nfet_01v8      1.68  0.15  b  n  right
        mn2   nfet_01v8_lvt  0.7   0.15  2  n  right
        mn3   nfet_01v8      0.5   0.15  3  n  right
        mn4   nfet_01v8      1     0.15  4  n  right
        mn5a  nfet_01v8      1     0.15  5  n  right
        mn5b  nfet_01v8      1     0.15  6  n  right
    }

    set drain_p 1.370
    foreach {name model width length slot row side} $devices {
        set x $column($slot)
        set strip [expr {$length / 2.0 + 0.145}]
        set sign [expr {$side eq "right" ? 1 : -1}]
        set drain_x($name) [expr {$x + $sign * $strip}]
        set source_x [expr {$x - $sign * $strip}]
        set gate_x($name) $x

        if {$row eq "p"} {
            set y [expr {$ring_p + $width / 2.0 + 0.74}]
            apply $place $name sky130_fd_pr__$model $x $y \
                [list w $width l $length topc 1 botc 0 viagb 100]
            set drain_y($name) $drain_p
            set gate_low($name) [expr {$ring_p + $width + 0.765}]
            draw::rect metal1 [expr {$source_x - 0.115}] [expr {$ring_p + 0.1}] \
                [expr {$source_x + 0.115}] [expr {$ring_p + 0.6}]
        } else {
            set y [expr {$ring_n - $width / 2.0 - 0.715}]
            apply $place $name sky130_fd_pr__$model $x $y \
                [list w $width l $length topc 0 botc 1 viagt 100]
            set drain_y($name) [expr {$ring_n - 0.56 - $width / 2.0}]
            set gate_high($name) [expr {$ring_n - $width - 0.72}]
            if {$name ni {mn1 mn2}} {
                draw::rect metal1 [expr {$source_x - 0.115}] [expr {$ring_n - 0.6}] \
                    [expr {$source_x + 0.115}] [expr {$ring_n - 0.1}]
            }
        }
        if {$name ni {mf1 mf2}} {
            apply $via via1 $drain_x($name) $drain_y($name)
        }
    }

    # one nwell for the whole pfet row
    draw::rect nwell [expr {$column(a) - 1.48}] [expr {$ring_p - 0.18}] \
        [expr {$column(6) + 1.07}] [expr {$ring_p + 4.08 + 0.18}]

    # ------------------------------------------------------------------
    # Coupling capacitor and feedback resistor
    # ------------------------------------------------------------------

    apply $place xcc sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y {w 7.6 l 7.6}

    # Four 12.5 um legs in series put both ends of the 50 um resistor on
    # its left, next to the first stage, and keep gate and stage1 on the
    # outer legs so that they do not face each other.
    apply $place xrf sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y \
        {l 12.5 nx 4 viagr 100} 1

    set pad_left    [expr {$resistor_x - 8.300}]
    set pad_inner   [expr {$resistor_x - 6.195}]
    set link_left   [expr {$resistor_x + 6.195}]
    set link_right  [expr {$resistor_x + 8.300}]
    set leg1        [expr {$resistor_y + 1.245}]
    set leg4        [expr {$resistor_y - 1.245}]

    # leg links
    draw::rect metal1 $pad_left [expr {$resistor_y - 0.54}] $pad_inner [expr {$resistor_y + 0.54}]
    draw::rect metal1 $link_left [expr {$resistor_y + 0.29}] $link_right [expr {$resistor_y + 1.37}]
    draw::rect metal1 $link_left [expr {$resistor_y - 1.37}] $link_right [expr {$resistor_y - 0.29}]

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # vdd rail
    draw::rect metal1 [expr {$column(a) - 1.19}] [expr {$ring_p - 0.33}] \
        [expr {$column(6) + 0.78}] [expr {$ring_p + 0.2}]

    # vss rail, shared with the resistor guard ring
    draw::rect metal1 [expr {$column(a) - 0.765}] [expr {$ring_n - 0.2}] \
        [expr {$resistor_x + 8.87}] [expr {$ring_n + 0.6}]

    # vss strap down to the pin
    draw::rect metal3 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] [expr {$ring_n + 0.4}]
    apply $via via1 $vss_x [expr {$ring_n + 0.2}]
    apply $via via2 $vss_x [expr {$ring_n + 0.2}]
    draw::rect metal2 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] 0.45
    apply $via via2 $vss_x 0.24

    # vdd pin
    draw::rect metal2 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] 0.7
    apply $via via1 $vdd_x 0.535

    # ------------------------------------------------------------------
    # Input and gate
    # ------------------------------------------------------------------

    # in, from the left edge up to the top plate
    draw::rect metal2 0 [expr {$cap_y - 0.2}] 0.74 [expr {$cap_y + 0.2}]
    draw::rect metal3 0.2 [expr {$cap_y - 0.4}] 0.9 [expr {$cap_y + 0.4}]
    draw::rect metal4 0.3 [expr {$cap_y - 0.3}] 2.6 [expr {$cap_y + 0.3}]
    apply $via via2 0.54 [expr {$cap_y - 0.2}]
    apply $via via3 0.55 [expr {$cap_y + 0.16}]

    # gate, from the bottom plate to the first stage
    draw::rect metal3 [expr {$cap_x + 4.5}] [expr {$track_gate - 0.25}] \
        12.0 [expr {$track_gate + 0.25}]
    apply $via via2 11.8 $track_gate
    draw::rect metal2 11.8 [expr {$track_gate - 0.1}] $column(1) [expr {$track_gate + 0.1}]
    apply $via via1 $column(1) $track_gate

    # gate clamp drain
    draw::rect metal2 [expr {$drain_x(mc1) - 0.1}] $drain_p \
        [expr {$drain_x(mc1) + 0.1}] $track_gate

    # gate riser to the outer leg, left of the leg ends
    set riser [expr {$resistor_x - 8.550}]
    set landing [expr {$leg1 + 0.2}]
    draw::rect metal2 [expr {$riser - 0.1}] $track_gate [expr {$riser + 0.1}] $landing
    draw::rect metal2 $riser [expr {$landing - 0.1}] [expr {$pad_left + 0.16}] [expr {$landing + 0.1}]
    draw::rect metal1 $pad_left $leg1 [expr {$pad_left + 0.32}] [expr {$landing + 0.16}]
    apply $via via1 [expr {$pad_left + 0.16}] $landing

    # ------------------------------------------------------------------
    # Stages
    # ------------------------------------------------------------------

    # gate lines across the channel
    foreach {p n} {mp1 mn1 mp2 mn2 mp3 mn3 mp4 mn4 mp5a mn5a mp5b mn5b} {
        set x $gate_x($p)
        draw::rect metal1 [expr {$x - 0.13}] $gate_low($p) [expr {$x + 0.13}] $gate_high($n)
    }

    # Drain lines run in the gap between guard rings, about 1 um from
    # the gate lines, to keep the Miller capacitance of each stage low.
    foreach {p n} {mp1 mn1 mp2 mn2 mp3 mn3 mp4 mn4 mp5a mn5a mp5b mn5b} {
        set x [expr {$gate_x($p) + 1.175}]
        set line($p) $x
        draw::rect metal2 [expr {$x - 0.1}] $drain_y($p) [expr {$x + 0.1}] $drain_y($n)
        draw::rect metal2 $drain_x($p) [expr {$drain_y($p) - 0.16}] \
            [expr {$x + 0.1}] [expr {$drain_y($p) + 0.16}]
        draw::rect metal2 $drain_x($n) [expr {$drain_y($n) - 0.16}] \
            [expr {$x + 0.1}] [expr {$drain_y($n) + 0.16}]
    }

    # stage jogs to the next gate
    foreach {from to} {mp1 mp2 mp2 mp3 mp3 mp4 mp4 mp5a} {
        draw::rect metal2 [expr {$line($from) - 0.1}] [expr {$track_gate - 0.1}] \
            $gate_x($to) [expr {$track_gate + 0.1}]
        apply $via via1 $gate_x($to) $track_gate
    }

    # second output half shares the gate
    draw::rect metal1 $gate_x(mp5a) [expr {$track_gate - 0.13}] \
        $gate_x(mp5b) [expr {$track_gate + 0.13}]

    # clamp drains onto stage1 and stage2
    foreach {stage clamp} {mp1 mc2 mp2 mc3} {
        draw::rect metal2 $drain_x($stage) [expr {$drain_p - 0.1}] \
            $drain_x($clamp) [expr {$drain_p + 0.1}]
    }

    # footers
    foreach {foot stage} {mf1 mn1 mf2 mn2} {
        draw::rect metal1 [expr {$gate_x($foot) + 0.105}] [expr {$ring_n - 1.0}] \
            [expr {$gate_x($stage) - 0.105}] [expr {$ring_n - 0.77}]
    }

    # stage1 riser to the other outer leg
    set landing [expr {$leg4 - 0.2}]
    draw::rect metal2 [expr {$line(mp1) - 0.1}] $drain_y(mn1) \
        [expr {$line(mp1) + 0.1}] [expr {$landing + 0.16}]
    draw::rect metal1 [expr {$line(mp1) - 0.16}] [expr {$landing - 0.16}] \
        [expr {$line(mp1) + 0.16}] [expr {$leg4 + 0.125}]
    apply $via via1 $line(mp1) $landing

    # out, to the right edge
    draw::rect metal2 [expr {$line(mp5a) - 0.1}] [expr {$track_out - 0.1}] \
        $right_edge [expr {$track_out + 0.1}]
    draw::rect metal2 [expr {$right_edge - 0.6}] [expr {$track_out - 0.2}] \
        $right_edge [expr {$track_out + 0.2}]

    # ------------------------------------------------------------------
    # Enable
    # ------------------------------------------------------------------

    # clamp gates to footer gates
    draw::rect metal1 [expr {$column(a) - 0.13}] $gate_low(mc1) \
        [expr {$column(a) + 0.13}] $gate_high(mf1)
    draw::rect metal1 [expr {$column(b) - 0.13}] $gate_low(mc2) \
        [expr {$column(b) + 0.13}] $gate_high(mf2)
    draw::rect metal1 [expr {$column(c) - 0.13}] $gate_low(mc3) \
        [expr {$column(c) + 0.13}] [expr {$track_en + 0.16}]

    # en line
    draw::rect metal3 [expr {$column(a) - 0.2}] [expr {$track_en - 0.2}] \
        [expr {$column(c) + 0.2}] [expr {$track_en + 0.2}]
    foreach slot {a b c} {
        apply $via via1 $column($slot) $track_en
        apply $via via2 $column($slot) $track_en
    }

    # en pin
    draw::rect metal3 [expr {$en_x - 0.2}] 0 [expr {$en_x + 0.2}] $track_en
    draw::rect metal2 [expr {$en_x - 0.2}] 0 [expr {$en_x + 0.2}] 0.45
    apply $via via2 $en_x 0.24

    # via pads, then cuts
    foreach item $vias {
        lassign $item kind x y
        lassign [dict get $sizes $kind] size pad below above
        apply $square $below $x $y $pad
        apply $square $above $x $y $pad
    }
    foreach item $vias {
        lassign $item kind x y
        apply $square $kind $x $y [lindex [dict get $sizes $kind] 0]
    }

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    set ports [list \
        vdd [expr {$vdd_x - 0.2}] 0            [expr {$vdd_x + 0.2}] 0.2 \
        vss [expr {$vss_x - 0.2}] 0            [expr {$vss_x + 0.2}] 0.2 \
        en  [expr {$en_x - 0.2}]  0            [expr {$en_x + 0.2}]  0.2 \
        in  0    [expr {$cap_y - 0.2}]         0.2  [expr {$cap_y + 0.2}] \
        out [expr {$right_edge - 0.2}] [expr {$track_out - 0.2}] \
            $right_edge [expr {$track_out + 0.2}]]
    set index 0
    foreach {name x1 y1 x2 y2} $ports {
        draw::pin $name [incr index] metal2 $x1 $y1 $x2 $y2
    }

    select clear
    set children [cellname list children saulock_slicer]
    writeall force saulock_slicer {*}$children
    units $units_before
}

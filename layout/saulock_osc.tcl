# ----------------------------------------------------------------------
# saulock_osc.tcl  drawn oscillator: pairs, tails, bias and coupling
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_saulock_osc {} {
    set saved [draw::enter internal]

    draw::fresh saulock_osc

    # ------------------------------------------------------------------
    # Helpers (um in, internal units out)
    # ------------------------------------------------------------------

    # Contacts and vias are only collected here and painted at the end,
    # because metal or li painted over a cut replaces it.
    set cuts {}
    set cut {{layer x0 y0 x1 y1} {
        upvar 1 cuts cuts
        lappend cuts [list $layer $x0 $y0 $x1 $y1]
    }}

    # A single via1 or via2 centred at x y. Metal1 of a via1 is widened
    # sideways and metal2 lengthwise, as the kit's own via1 does.
    set via {{kind x y} {
        upvar 1 cut cut cuts cuts
        if {$kind eq "via2"} {
            draw::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
            draw::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
            apply $cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        } else {
            draw::rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            draw::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            apply $cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }}

    # Cuts over one area from level low to level high (0 li, 1 to 4
    # metal1 to metal4), each with its two metals grown around it.
    set stack {{low high x0 y0 x1 y1} {
        upvar 1 cut cut cuts cuts
        set metals {locali metal1 metal2 metal3 metal4}
        set kinds  {mcon via1 via2 via3}
        set grows  {0.06 0.06 0.05 0.06}
        for {set level $low} {$level < $high} {incr level} {
            set grow [lindex $grows $level]
            foreach metal [lrange $metals $level [expr {$level + 1}]] {
                if {$metal eq "locali"} {
                    draw::rect $metal $x0 $y0 $x1 $y1
                } else {
                    draw::rect $metal [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
                        [expr {$x1 + $grow}] [expr {$y1 + $grow}]
                }
            }
            apply $cut [lindex $kinds $level] $x0 $y0 $x1 $y1
        }
    }}



    # ------------------------------------------------------------------
    # Interdigitated pair
    # ------------------------------------------------------------------

    # One diffusion of 0.44 um gate pitch, two fingers per unit around
    # the unit's drain, sources shared. Each unit's two gates are joined
    # by a poly bar on the side where its device is contacted, and the
    # two devices are contacted on opposite sides. A separate dummy with
    # every terminal on the tap sits at each end.
    set pair {{xs y w tags bars drains source_end pad_side left_end right_end} {
        upvar 1 cut cut via via cuts cuts
        set pitch 0.44
        set gates [expr {2 * [llength $tags]}]
        set xe [expr {$xs + $gates * $pitch}]
        set top [expr {$y + $w}]
        set middle [expr {$y + $w / 2.0}]

        # diffusion and columns
        draw::rect ndiff [expr {$xs - 0.145}] $y [expr {$xe + 0.145}] $top
        for {set k 0} {$k <= $gates} {incr k} {
            set cx [expr {$xs + $k * $pitch}]
            draw::rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
            draw::rect metal1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] $top
            if {$k % 2 == 0} {
                draw::rect metal1 [expr {$cx - 0.115}] [expr {min($y, $source_end)}] \
                    [expr {$cx + 0.115}] [expr {max($top, $source_end)}]
            }
            apply $cut ndiffc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
            apply $cut mcon   [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        }

        # gates, bars and drains
        set gate_areas {}
        for {set unit 0} {$unit < [llength $tags]} {incr unit} {
            set tag [lindex $tags $unit]
            lassign [dict get $bars $tag] side mode
            lassign [dict get $drains $tag] layer drain_end
            set dx [expr {$xs + (2 * $unit + 1) * $pitch}]
            if {$side eq "top"} {
                set low  [expr {$y - 0.13}]
                set high [expr {$top + 0.52}]
                set bar_low [expr {$top + 0.19}]
                set bar_high $high
            } else {
                set low  [expr {$y - 0.52}]
                set high [expr {$top + 0.13}]
                set bar_low $low
                set bar_high [expr {$y - 0.19}]
            }
            set yc [expr {($bar_low + $bar_high) / 2.0}]
            foreach gx [list [expr {$dx - 0.22}] [expr {$dx + 0.22}]] {
                draw::rect poly [expr {$gx - 0.075}] $low [expr {$gx + 0.075}] $high
                lappend gate_areas $gx
            }
            draw::rect poly   [expr {$dx - 0.295}] $bar_low [expr {$dx + 0.295}] $bar_high
            draw::rect locali [expr {$dx - 0.085}] $bar_low [expr {$dx + 0.085}] $bar_high
            draw::rect metal1 [expr {$dx - 0.145}] [expr {$yc - 0.115}] [expr {$dx + 0.145}] [expr {$yc + 0.115}]
            apply $cut polycont [expr {$dx - 0.085}] [expr {$yc - 0.085}] [expr {$dx + 0.085}] [expr {$yc + 0.085}]
            apply $cut mcon     [expr {$dx - 0.085}] [expr {$yc - 0.085}] [expr {$dx + 0.085}] [expr {$yc + 0.085}]
            if {$mode eq "metal2"} {
                apply $via via1 $dx $yc
            }

            apply $via via1 $dx $middle
            if {$layer eq "metal2"} {
                draw::rect metal2 [expr {$dx - 0.13}] $middle [expr {$dx + 0.13}] $drain_end
            } else {
                apply $via via2 $dx $middle
                draw::rect metal3 [expr {$dx - 0.19}] $middle [expr {$dx + 0.19}] $drain_end
            }
        }
        foreach gx $gate_areas {
            draw::rect nfet [expr {$gx - 0.075}] $y [expr {$gx + 0.075}] $top
        }

        # dummies and end taps
        foreach {outer inner end} [list [expr {$xs - 1.0}] [expr {$xs - 0.56}] $left_end \
                                        [expr {$xe + 1.0}] [expr {$xe + 0.56}] $right_end] {
            set sign [expr {$outer < $xs ? -1 : 1}]
            set gx [expr {($outer + $inner) / 2.0}]
            set xt [expr {$outer + $sign * 0.53}]
            if {$pad_side eq "top"} {
                set pad_low  [expr {$top + 0.19}]
                set pad_high [expr {$top + 0.52}]
                set gate_low [expr {$y - 0.13}]
                set gate_high $pad_high
                set comb_low $top
                set comb_high $pad_high
            } else {
                set pad_low  [expr {$y - 0.52}]
                set pad_high [expr {$y - 0.19}]
                set gate_low $pad_low
                set gate_high [expr {$top + 0.13}]
                set comb_low $pad_low
                set comb_high $y
            }
            set yc [expr {($pad_low + $pad_high) / 2.0}]
            draw::rect ndiff [expr {min($outer, $inner) - 0.145}] $y [expr {max($outer, $inner) + 0.145}] $top
            draw::rect poly [expr {$gx - 0.075}] $gate_low [expr {$gx + 0.075}] $gate_high
            draw::rect poly [expr {$gx - 0.135}] $pad_low [expr {$gx + 0.135}] $pad_high
            draw::rect nfet [expr {$gx - 0.075}] $y [expr {$gx + 0.075}] $top
            apply $cut polycont [expr {$gx - 0.085}] [expr {$yc - 0.085}] [expr {$gx + 0.085}] [expr {$yc + 0.085}]
            foreach cx [list $outer $inner] {
                draw::rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
                draw::rect locali [expr {$cx - 0.085}] $comb_low [expr {$cx + 0.085}] $comb_high
                apply $cut ndiffc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
            }
            draw::rect locali [expr {min($xt, $inner) - 0.085}] $pad_low [expr {max($xt, $inner) + 0.085}] $pad_high

            draw::rect psubdiff [expr {$xt - 0.085}] [expr {$y - 0.6}] [expr {$xt + 0.085}] [expr {$top + 0.6}]
            draw::rect locali   [expr {$xt - 0.085}] [expr {$y - 0.62}] [expr {$xt + 0.085}] [expr {$top + 0.62}]
            draw::rect metal1 [expr {min($end, $xt - 0.115)}] [expr {$y + 0.24}] \
                [expr {max($end, $xt + 0.115)}] [expr {$top - 0.24}]
            apply $cut psubdiffcont [expr {$xt - 0.085}] [expr {$y - 0.48}] [expr {$xt + 0.085}] [expr {$top + 0.48}]
            apply $cut mcon [expr {$xt - 0.085}] [expr {$y + 0.3}] [expr {$xt + 0.085}] [expr {$top - 0.3}]
        }
    }}

    # ------------------------------------------------------------------
    # Tail row
    # ------------------------------------------------------------------

    # Fingers of 0.5 um at 0.79 um pitch, one poly bar along the side
    # given, all gates contacted to an li bus on it. Each segment is the
    # first column's centre, its gate count, its width and where its
    # source and drain columns end (empty for none); columns alternate
    # from a source at both ends.
    set tail {{segments y bar_side} {
        upvar 1 cut cut cuts cuts
        set pitch 0.79
        set first 1e9
        set last -1e9
        foreach {x0 gates w source_end drain_end} $segments {
            set top [expr {$y + $w}]
            set xe [expr {$x0 + $gates * $pitch}]
            draw::rect ndiff [expr {$x0 - 0.145}] $y [expr {$xe + 0.145}] $top
            for {set k 0} {$k <= $gates} {incr k} {
                set cx [expr {$x0 + $k * $pitch}]
                draw::rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
                draw::rect metal1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] $top
                set end [expr {$k % 2 == 0 ? $source_end : $drain_end}]
                if {$end ne ""} {
                    draw::rect metal1 [expr {$cx - 0.115}] [expr {min($y, $end)}] \
                        [expr {$cx + 0.115}] [expr {max($top, $end)}]
                }
                apply $cut ndiffc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
                apply $cut mcon   [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
            }
            for {set k 0} {$k < $gates} {incr k} {
                set gx [expr {$x0 + ($k + 0.5) * $pitch}]
                if {$bar_side eq "bottom"} {
                    draw::rect poly [expr {$gx - 0.25}] [expr {$y - 0.52}] [expr {$gx + 0.25}] [expr {$top + 0.13}]
                    set yc [expr {$y - 0.355}]
                } else {
                    draw::rect poly [expr {$gx - 0.25}] [expr {$y - 0.13}] [expr {$gx + 0.25}] [expr {$top + 0.52}]
                    set yc [expr {$top + 0.355}]
                }
                draw::rect nfet [expr {$gx - 0.25}] $y [expr {$gx + 0.25}] $top
                apply $cut polycont [expr {$gx - 0.085}] [expr {$yc - 0.085}] [expr {$gx + 0.085}] [expr {$yc + 0.085}]
                set first [expr {min($first, $gx)}]
                set last  [expr {max($last, $gx)}]
            }
        }
        if {$bar_side eq "bottom"} {
            draw::rect poly [expr {$first - 0.25}] [expr {$y - 0.52}] [expr {$last + 0.25}] [expr {$y - 0.19}]
        } else {
            draw::rect poly [expr {$first - 0.25}] [expr {$top + 0.19}] [expr {$last + 0.25}] [expr {$top + 0.52}]
        }
    }}

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    # centre line, tank columns and rows
    set width        56.0
    set height       52.0
    set xc           28.0
    set tank_p_x     [expr {$xc - 10.0}]
    set tank_n_x     [expr {$xc + 10.0}]
    set tail_y        1.6
    set cross_y       8.1
    set cross_w       1.5
    set inject_y     13.4
    set inject_w      2.5
    set bias_y       17.9
    set bias_w        5.0
    set plates_y     38.93

    # buses between the pairs
    set tail_bus     {6.4 7.1}
    set gate_p_bus   {7.44 7.925}
    set gate_n_bus   {9.84 10.34}
    set drain_p_bus  {10.5 11.3}
    set drain_n_bus  {11.6 12.4}
    set inject_n_bus {12.66 13.16}
    set inject_p_bus {16.075 16.66}
    set inject_tail  {16.6 17.6}

    # supplies
    set vss_low      {0.2 0.9}
    set vss_high     {23.6 24.6}
    set vdd_rail     {25.0 25.8}
    set vss_left     {15.0 15.4}
    set vss_right    {40.6 42.6}

    # left and right ends of the pair rows
    set end_left     15.2
    set end_right    42.5

    # ------------------------------------------------------------------
    # Cross-coupled pair XM1 (a) and XM2 (b)
    # ------------------------------------------------------------------

    set cross_tags {}
    for {set unit 0} {$unit < 21} {incr unit} {
        lappend cross_tags [expr {$unit % 2 ? "a" : "b"}]
    }
    set cross_xs [expr {$xc - 9.24}]
    apply $pair $cross_xs $cross_y $cross_w $cross_tags \
        {a {top metal1} b {bottom metal2}} \
        [list a [list metal2 [lindex $drain_p_bus 1]] b [list metal3 [lindex $drain_n_bus 1]]] \
        [lindex $tail_bus 1] top $end_left $end_right

    # tail, gate and drain buses
    draw::rect metal1 [expr {$cross_xs - 0.115}] [lindex $tail_bus 0] \
        [expr {$cross_xs + 42 * 0.44 + 0.115}] [lindex $tail_bus 1]
    draw::rect metal2 [expr {$tank_p_x - 1.7}] [lindex $gate_p_bus 0] \
        [expr {$cross_xs + 41 * 0.44 + 0.13}] [lindex $gate_p_bus 1]
    draw::rect metal1 [expr {$cross_xs + 3 * 0.44 - 0.145}] [lindex $gate_n_bus 0] \
        [expr {$tank_n_x + 1.7}] [lindex $gate_n_bus 1]
    draw::rect metal2 [expr {$tank_p_x - 1.7}] [lindex $drain_p_bus 0] \
        [expr {$xc + 8.5}] [lindex $drain_p_bus 1]
    draw::rect metal3 [expr {$xc - 9.0}] [lindex $drain_n_bus 0] \
        [expr {$tank_n_x + 1.7}] [lindex $drain_n_bus 1]

    # ------------------------------------------------------------------
    # Injection pair XM6 (a) and XM7 (b)
    # ------------------------------------------------------------------

    # ABBA from each end towards the centre
    set inject_tags {}
    foreach unit {0 1 2 3 4 5 6 7 8 9 9 8 7 6 5 4 3 2 1 0} {
        lappend inject_tags [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "a" : "b"}]
    }
    set inject_xs [expr {$xc - 8.8}]
    apply $pair $inject_xs $inject_y $inject_w $inject_tags \
        {a {top metal2} b {bottom metal1}} \
        [list a [list metal2 [lindex $drain_p_bus 0]] b [list metal3 [lindex $drain_n_bus 0]]] \
        [lindex $inject_tail 0] bottom $end_left $end_right

    draw::rect metal1 [expr {$inject_xs - 0.115}] [lindex $inject_tail 0] \
        [expr {$inject_xs + 40 * 0.44 + 0.115}] [lindex $inject_tail 1]
    draw::rect metal1 [expr {$inject_xs + 3 * 0.44 - 0.145}] [lindex $inject_n_bus 0] \
        [expr {$tank_n_x + 1.3}] [lindex $inject_n_bus 1]
    draw::rect metal2 [expr {$tank_p_x - 1.15}] [lindex $inject_p_bus 0] \
        [expr {$inject_xs + 39 * 0.44 + 0.13}] [lindex $inject_p_bus 1]

    # ------------------------------------------------------------------
    # Tank columns
    # ------------------------------------------------------------------

    # The pins continue straight up as metal4 to the drain buses.
    set column_top [lindex $drain_n_bus 1]
    foreach x [list $tank_p_x $tank_n_x] {
        draw::rect metal4 [expr {$x - 2.0}] 0 [expr {$x + 2.0}] $column_top
    }
    apply $stack 2 4 [expr {$tank_p_x - 1.5}] 10.6 [expr {$tank_p_x - 0.7}] 11.2
    apply $stack 2 4 [expr {$tank_p_x - 1.5}] 7.5 [expr {$tank_p_x - 0.7}] 7.865
    apply $stack 3 4 [expr {$tank_n_x + 0.7}] 11.7 [expr {$tank_n_x + 1.5}] 12.3
    apply $stack 1 4 [expr {$tank_n_x + 0.7}] 9.89 [expr {$tank_n_x + 1.5}] 10.29

    # ------------------------------------------------------------------
    # Oscillator tail XM4 with its mirror input XM3 in the middle
    # ------------------------------------------------------------------

    set xm4_left  [expr {$xc - 7.305}]
    set xm4_right [expr {$xc + 0.985}]
    set vss_end  [lindex $vss_low 1]
    set tail_end [lindex $tail_bus 0]
    apply $tail [list $xm4_left 8 4.5 $vss_end $tail_end \
                      [expr {$xc - 0.395}] 1 2.0 $vss_end "" \
                      $xm4_right 8 4.5 $vss_end $tail_end] $tail_y bottom

    # XM3 is diode-connected: its drain (right column) runs down into
    # the gate bus, its source goes down to vss with the tail sources.
    set iref_osc_x 12.9
    draw::rect locali $iref_osc_x [expr {$tail_y - 0.52}] [expr {$xc + 7.16}] [expr {$tail_y - 0.19}]
    draw::rect locali [expr {$xc + 0.31}] [expr {$tail_y - 0.19}] [expr {$xc + 0.48}] $tail_y
    apply $cut mcon [expr {$iref_osc_x + 0.15}] 1.16 [expr {$iref_osc_x + 0.45}] 1.33

    # ------------------------------------------------------------------
    # Injection tail XM9 with its mirror input XM8 on the left
    # ------------------------------------------------------------------

    set xm9_x0 [expr {$xc - 5.53}]
    apply $tail [list $xm9_x0 14 $bias_w [lindex $vss_high 0] [lindex $inject_tail 1]] $bias_y top
    set gate_top [expr {$bias_y + $bias_w}]
    draw::rect locali [expr {$xm9_x0 + 0.145}] [expr {$gate_top + 0.19}] 34.6 [expr {$gate_top + 0.52}]

    # XM8: drain left, source right, gate pad on top joined to the drain
    set xm8_d 21.09
    set xm8_s 21.88
    set xm8_g 21.485
    set xm8_y [expr {$gate_top - 2.0}]
    draw::rect ndiff [expr {$xm8_d - 0.145}] $xm8_y [expr {$xm8_s + 0.145}] $gate_top
    draw::rect poly [expr {$xm8_g - 0.25}] [expr {$xm8_y - 0.13}] [expr {$xm8_g + 0.25}] [expr {$gate_top + 0.52}]
    draw::rect nfet [expr {$xm8_g - 0.25}] $xm8_y [expr {$xm8_g + 0.25}] $gate_top
    foreach cx [list $xm8_d $xm8_s] {
        draw::rect locali [expr {$cx - 0.085}] [expr {$xm8_y - 0.02}] [expr {$cx + 0.085}] [expr {$gate_top + 0.02}]
        draw::rect metal1 [expr {$cx - 0.115}] $xm8_y [expr {$cx + 0.115}] $gate_top
        apply $cut ndiffc [expr {$cx - 0.085}] [expr {$xm8_y + 0.06}] [expr {$cx + 0.085}] [expr {$gate_top - 0.06}]
        apply $cut mcon   [expr {$cx - 0.085}] [expr {$xm8_y + 0.06}] [expr {$cx + 0.085}] [expr {$gate_top - 0.06}]
    }
    draw::rect metal1 [expr {$xm8_s - 0.115}] $gate_top [expr {$xm8_s + 0.115}] [lindex $vss_high 0]
    draw::rect locali [expr {$xm8_d - 0.085}] $gate_top [expr {$xm8_d + 0.085}] [expr {$gate_top + 0.52}]
    draw::rect locali [expr {$xm8_d - 0.085}] [expr {$gate_top + 0.19}] [expr {$xm8_g + 0.085}] [expr {$gate_top + 0.52}]
    apply $cut polycont [expr {$xm8_g - 0.085}] [expr {$gate_top + 0.27}] [expr {$xm8_g + 0.085}] [expr {$gate_top + 0.44}]

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # vss rows with their substrate taps
    draw::rect metal1 6.5 [lindex $vss_low 0] [lindex $vss_right 1] [lindex $vss_low 1]
    draw::rect psubdiff 7.0 0.35 42.0 0.75
    draw::rect locali   7.0 0.35 42.0 0.75
    apply $cut psubdiffcont 7.12 0.43 41.88 0.67
    apply $cut mcon 7.1 0.46 41.9 0.64

    draw::rect metal1 [lindex $vss_left 0] [lindex $vss_high 0] [lindex $vss_right 1] [lindex $vss_high 1]
    draw::rect psubdiff 15.5 23.9 42.0 24.3
    draw::rect locali   15.5 23.9 42.0 24.3
    apply $cut psubdiffcont 15.62 23.98 41.88 24.22
    apply $cut mcon 15.6 24.01 41.9 24.19

    # vss columns
    draw::rect metal1 [lindex $vss_left 0] [lindex $vss_low 0] [lindex $vss_left 1] [lindex $vss_high 1]
    draw::rect metal2 [lindex $vss_right 0] [lindex $vss_low 0] [lindex $vss_right 1] [lindex $vss_high 1]
    foreach band [list {0.3 0.8} {8.4 9.3} {13.7 15.6} {23.7 24.5}] {
        apply $stack 1 2 [expr {[lindex $vss_right 0] + 0.1}] [lindex $band 0] \
            [expr {[lindex $vss_right 1] - 0.1}] [lindex $band 1]
    }

    # vdd rail
    draw::rect metal1 7.0 [lindex $vdd_rail 0] [expr {$width - 0.5}] [lindex $vdd_rail 1]

    # ------------------------------------------------------------------
    # Oscillator enable: XM13 and XM14 invert osc_en, XM5 clamps iref_osc
    # ------------------------------------------------------------------

    # Each generated device has its drain column on the left and its
    # source column on the right, 0.22 um either side of the gate. Where
    # the net on the left is the source, the two are simply swapped.
    set small {w 0.42 l 0.15 viagb 100}
    set cells [list \
        [draw::device sky130::sky130_fd_pr__nfet_01v8 XM13 8.0 4.0 0 {*}$small] \
        [draw::device sky130::sky130_fd_pr__pfet_01v8 XM14 8.0 7.1 0 w 0.84 l 0.15 viagt 100] \
        [draw::device sky130::sky130_fd_pr__nfet_01v8 XM5 12.0 4.0 0 {*}$small]]

    # sources to the supplies
    draw::rect metal1  7.0  3.79  7.895  4.21
    draw::rect metal1  7.0  [lindex $vss_low 1] 7.3 4.21
    draw::rect metal1 11.0  3.79 11.895  4.21
    draw::rect metal1 11.0  [lindex $vss_low 1] 11.3 4.21
    draw::rect metal1  7.0  6.9   7.895  7.3
    draw::rect metal1  7.0  6.9   7.3    [lindex $vdd_rail 1]

    # osc_en to both gates
    draw::rect metal2 2.5 5.2 2.9 $height
    apply $via via1 2.7 5.325
    draw::rect metal1 2.52 5.2 8.145 5.45
    draw::rect metal1 7.855 4.37 8.145 6.475

    # osc_off to the clamp gate
    apply $via via1 8.22 4.0
    apply $via via1 8.22 7.1
    draw::rect metal2 8.09 3.82 8.35 7.28
    draw::rect metal2 8.09 5.25 12.13 5.55
    draw::rect metal2 11.87 4.3 12.13 5.55
    apply $via via1 12.0 4.485

    # iref_osc from its pin to the clamp drain and the tail gate bus
    draw::rect metal1 12.105 3.79 13.3 4.21
    draw::rect metal1 13.0 1.1 13.3 4.21
    draw::rect metal1 12.99 1.1 13.41 1.39
    draw::rect metal2 0.0 1.1 0.4 $height
    draw::rect metal2 0.0 1.1 13.33 1.4
    apply $via via1 13.2 1.25

    # ------------------------------------------------------------------
    # Injection enable: XM15 and XM16 invert inj_en, XM10 and XM11 pass
    # iref_inj to the tail gate, XM12 clamps it
    # ------------------------------------------------------------------

    lappend cells \
        [draw::device sky130::sky130_fd_pr__nfet_01v8 XM15 45.0 15.3 0 {*}$small] \
        [draw::device sky130::sky130_fd_pr__pfet_01v8 XM16 45.0 18.4 0 w 0.84 l 0.15 viagt 100] \
        [draw::device sky130::sky130_fd_pr__nfet_01v8 XM10 48.6 15.6 0 w 1 l 0.15 viagb 100] \
        [draw::device sky130::sky130_fd_pr__pfet_01v8 XM11 48.6 19.2 0 w 1 l 0.15 viagt 100] \
        [draw::device sky130::sky130_fd_pr__nfet_01v8 XM12 52.0 15.3 0 {*}$small]

    # sources and rings to the supplies
    draw::rect metal1 42.0 14.0 53.0 14.42
    draw::rect metal1 44.0 15.09 44.895 15.51
    draw::rect metal1 44.0 14.0 44.3 15.51
    draw::rect metal1 52.105 15.09 53.0 15.51
    draw::rect metal1 52.7 14.0 53.0 15.51
    draw::rect metal1 44.0 18.2 44.895 18.6
    draw::rect metal1 44.0 18.2 44.3 [lindex $vdd_rail 1]
    draw::rect metal1 49.0 20.415 49.3 [lindex $vdd_rail 1]

    # inj_en to the inverter and the nfet pass gate
    draw::rect metal1 44.855 15.67 45.145 17.775
    draw::rect metal1 44.855 14.7 51.18 14.94
    apply $via via1 51.0 14.82
    draw::rect metal2 50.85 14.64 51.15 $height

    # inj_off to the pfet pass gate and the clamp
    apply $via via1 45.22 15.3
    apply $via via1 45.22 18.4
    draw::rect metal2 45.09 15.12 45.35 18.58
    draw::rect metal1 45.105 18.265 52.145 18.495
    draw::rect metal1 51.855 15.67 52.145 18.495

    # iref_inj and inj_gate through the pass gate, vias staggered
    apply $via via1 48.38 15.35
    apply $via via1 48.38 18.95
    apply $via via1 48.82 15.85
    apply $via via1 48.82 19.45
    draw::rect metal2 48.25 15.17 48.51 27.0
    draw::rect metal2 48.18 27.0 48.58 $height
    draw::rect metal2 48.69 15.67 48.95 21.39
    draw::rect metal1 48.705 15.15 51.895 15.45

    # inj_gate from the tail gate bus, iref_inj from the mirror input
    draw::rect metal1 34.26 21.0 34.55 23.37
    apply $cut mcon 34.32 23.17 34.49 23.34
    apply $via via1 34.405 21.2
    apply $via via2 34.405 21.2
    draw::rect metal3 34.25 21.05 49.01 21.35
    apply $via via2 48.82 21.2
    apply $via via1 $xm8_d 22.0
    apply $via via2 $xm8_d 22.0
    draw::rect metal3 $xm8_d 21.85 48.57 22.15
    apply $via via2 48.38 22.0

    # ------------------------------------------------------------------
    # Gate bias resistors XR1 (left) and XR2 (right) and coupling plates
    # ------------------------------------------------------------------

    set resistor_x 29.88
    lappend cells \
        [draw::device sky130::sky130_fd_pr__res_high_po_0p35 XR $resistor_x $plates_y 0 l 20 nx 2] \
        [draw::device sky130::sky130_fd_pr__cap_mim_m3_1 XC1 15.73 $plates_y 0 w 22 l 22] \
        [draw::device sky130::sky130_fd_pr__cap_mim_m3_1 XC2 44.03 $plates_y 0 w 22 l 22]

    # vdd ends of both resistors down to the rail
    draw::rect metal1 29.34 [lindex $vdd_rail 0] 30.42 27.3

    # XR1 to the XC1 bottom plate, XR2 to the XC2 top plate
    apply $stack 1 2 29.335 49.9 29.595 50.6
    apply $stack 2 3 29.325 49.9 29.605 50.6
    draw::rect metal3 27.0 49.9 29.655 50.6
    apply $stack 1 2 30.165 49.0 30.425 49.6
    apply $stack 2 3 30.155 49.0 30.435 49.6
    apply $stack 3 4 30.135 49.0 30.455 49.6
    draw::rect metal4 30.0 49.0 32.7 49.6

    # resistor guard ring to the XC2 bottom plate
    apply $stack 0 1 30.95 38.6 31.12 39.3
    apply $stack 1 2 30.905 38.6 31.165 39.3
    apply $stack 2 3 30.895 38.6 31.175 39.3
    draw::rect metal3 30.9 38.55 32.3 39.35

    # inj_p up to the XC1 bottom plate
    draw::rect metal2 16.85 [lindex $inject_p_bus 0] 17.25 27.45
    apply $stack 2 3 16.85 27.0 17.25 27.4
    draw::rect metal3 16.5 26.95 17.6 27.8

    # inj_n up to the XC2 top plate
    apply $stack 1 2 38.75 12.71 39.15 13.11
    draw::rect metal2 38.75 12.65 39.15 26.4
    apply $stack 2 4 38.75 26.0 39.15 26.4
    draw::rect metal4 38.55 25.94 39.35 28.2

    # rf down to the XC1 top plate
    draw::rect metal4 9.5 49.6 10.5 51.75
    apply $stack 2 4 9.6 51.33 10.4 51.69
    draw::rect metal2 9.5 51.0 10.5 $height

    # vss pin on the XC2 bottom plate, which also joins the vss bus below
    draw::rect metal3 36.0 50.0 38.0 51.8
    apply $stack 2 3 36.1 51.1 37.9 51.7
    draw::rect metal2 36.0 51.0 38.0 $height
    apply $stack 1 3 40.8 23.7 42.4 24.5
    draw::rect metal3 40.75 23.65 42.45 27.8

    # vdd from its pin to the rail
    draw::rect metal2 [expr {$width - 2.0}] [lindex $vdd_rail 0] $width $height
    apply $stack 1 2 [expr {$width - 1.9}] 25.1 [expr {$width - 0.6}] 25.7

    # Gate pads left unused are widened to the metal1 minimum area.
    foreach {x y} {8.0 3.515  12.0 3.515  8.0 7.84  48.6 16.375  48.6 20.02  45.0 19.14  52.0 14.815} {
        draw::rect metal1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
    }

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    set pin_low [expr {$height - 1.0}]
    draw::pin vdd      1 metal2 [expr {$width - 2.0}] $pin_low $width $height
    draw::pin vss      2 metal2 36.0 $pin_low 38.0 $height
    draw::pin tank_p   3 metal4 [expr {$tank_p_x - 2.0}] 0 [expr {$tank_p_x + 2.0}] 1.0
    draw::pin tank_n   4 metal4 [expr {$tank_n_x - 2.0}] 0 [expr {$tank_n_x + 2.0}] 1.0
    draw::pin rf       5 metal2  9.5 $pin_low 10.5 $height
    draw::pin iref_osc 6 metal2  0.0 $pin_low  0.4 $height
    draw::pin iref_inj 7 metal2 48.18 $pin_low 48.58 $height
    draw::pin osc_en   8 metal2  2.5 $pin_low  2.9 $height
    draw::pin inj_en   9 metal2 50.85 $pin_low 51.15 $height

    # ------------------------------------------------------------------
    # Cuts
    # ------------------------------------------------------------------

    foreach item $cuts {
        lassign $item layer x0 y0 x1 y1
        draw::rect $layer $x0 $y0 $x1 $y1
    }

    select clear
    save saulock_osc
    writeall force {*}[lsort -unique $cells]
    draw::leave $saved
}

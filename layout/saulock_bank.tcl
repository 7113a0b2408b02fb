# ----------------------------------------------------------------------
# saulock_bank.tcl  drawn tuning bank: unit array and fixed plates
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc draw_saulock_bank {} {
    set saved [draw::enter internal]

    # ------------------------------------------------------------------
    # Drawing helpers (um in, internal units out)
    # ------------------------------------------------------------------

    set via {{layer x0 y0 x1 y1} {
        box values [expr {round($x0 * 200) + 10}] [expr {round($y0 * 200) + 10}] \
                   [expr {round($x1 * 200) - 10}] [expr {round($y1 * 200) - 10}]
        paint $layer
    }}

    set place {{cell instance x y flip} {
        box values [expr {round($x * 200)}] [expr {round($y * 200)}] \
                   [expr {round($x * 200)}] [expr {round($y * 200)}]
        getcell $cell
        identify $instance
        if {$flip} {
            sideways
        }
        select clear
    }}

    # ------------------------------------------------------------------
    # Unit geometry
    # ------------------------------------------------------------------

    set unit_width   18.22
    set unit_height   8.35
    set xc            9.11
    set switch_y      4.175
    set cap_offset    5.405
    set cap_y         5.525
    set rail_low      7.85
    set plate_inner   2.395
    set plate_outer   6.955
    set drop_inner    1.5
    set drop_outer    2.1

    # ------------------------------------------------------------------
    # saulock_bank_unit
    # ------------------------------------------------------------------

    draw::fresh saulock_bank_unit

    # switch and plates
    set switch_cell [draw::device sky130::sky130_fd_pr__nfet_01v8 XS \
        $xc $switch_y 0 w 6.25 l 0.15 nf 1 guard 1 viagt 100]
    set unit_cap_cell [draw::device sky130::sky130_fd_pr__cap_mim_m3_1 XCP \
        [expr {$xc - $cap_offset}] $cap_y 1 w 4.95 l 4.95]
    draw::device $unit_cap_cell XCN [expr {$xc + $cap_offset}] $cap_y 0

    # vss rail over the guard ring contacts
    draw::rect metal1 0 $rail_low $unit_width $unit_height

    # bottom plates down to the switch
    foreach side {-1 1} {
        set near [expr {$xc + $side * 1.3}]
        set far  [expr {$xc + $side * 1.9}]
        set x0 [expr {min($near, $far)}]
        set x1 [expr {max($near, $far)}]
        set stripe [expr {$xc + $side * 0.2}]
        draw::rect metal1 [expr {min($far, $stripe)}] 4.2 [expr {max($far, $stripe)}] 4.8
        apply $via via1  $x0 4.2 $x1 4.8
        draw::rect metal2 $x0 4.2 $x1 6.0
        apply $via via2   $x0 5.3 $x1 5.9
        set plate [expr {$xc + $side * 2.05}]
        draw::rect metal3 [expr {min($plate, $near)}] 5.2 [expr {max($plate, $near)}] 6.0
    }

    # code stub below the lower gate contact, upper contact grown to area
    draw::rect metal1 [expr {$xc - 0.145}] 0.35 [expr {$xc + 0.145}] 0.9
    draw::rect metal1 [expr {$xc - 0.4}] 7.46 [expr {$xc + 0.4}] 7.69

    # ports
    draw::pin vss    1 metal1 0.2 $rail_low 1.2 $unit_height
    draw::pin tank_p 2 metal4 [expr {$xc - 5.2}] 5.0 [expr {$xc - 4.2}] 6.0
    draw::pin tank_n 3 metal4 [expr {$xc + 4.2}] 5.0 [expr {$xc + 5.2}] 6.0
    draw::pin bit_p  4 metal3 [expr {$xc - 2.05}] 5.2 [expr {$xc - 1.3}] 6.0
    draw::pin bit_n  5 metal3 [expr {$xc + 1.3}] 5.2 [expr {$xc + 2.05}] 6.0
    draw::pin code   6 metal1 [expr {$xc - 0.145}] 0.35 [expr {$xc + 0.145}] 0.6

    property FIXED_BBOX "0 0 [expr {round($unit_width * 200)}] [expr {round($unit_height * 200)}]"
    save saulock_bank_unit

    # ------------------------------------------------------------------
    # saulock_bank_dummy, the unit with every terminal on vss
    # ------------------------------------------------------------------

    draw::fresh saulock_bank_dummy
    apply $place saulock_bank_unit XU 0 0 0

    # bottom plates and gate to the rail
    foreach side {-1 1} {
        set near [expr {$xc + $side * 1.3}]
        set far  [expr {$xc + $side * 1.9}]
        draw::rect metal1 [expr {min($near, $far)}] 4.2 [expr {max($near, $far)}] $unit_height
    }
    draw::rect metal1 [expr {$xc - 0.145}] 7.46 [expr {$xc + 0.145}] $rail_low

    # top plates to the bottom plate contacts
    draw::rect metal4 [expr {$xc - 8.79}] 4.9 [expr {$xc - 6.9}] 6.1
    draw::rect metal4 [expr {$xc + 6.9}] 4.9 [expr {$xc + 8.79}] 6.1

    property FIXED_BBOX "0 0 [expr {round($unit_width * 200)}] [expr {round($unit_height * 200)}]"
    save saulock_bank_dummy

    # ------------------------------------------------------------------
    # Array plan
    # ------------------------------------------------------------------

    # Rows run bottom to top and columns left to right, and D marks an
    # inner dummy.
    # Bit 4 takes the rim and bit 0 the centre, so every bit's centroid
    # sits on the array centre.
    set plan {
        {D 4 4 4 4 4 D}
        {4 3 3 2 3 3 4}
        {4 2 1 0 1 2 4}
        {4 3 3 2 3 3 4}
        {D 4 4 4 4 4 D}
    }
    set rows    [llength $plan]
    set columns [llength [lindex $plan 0]]

    set array_x     16.5
    set array_y      7.0
    set track_pitch  0.7
    set track_width  0.4
    set centre_x    [expr {$array_x + ($columns + 2) * $unit_width / 2.0}]
    set cell_width  [expr {2.0 * $centre_x}]

    # Each channel holds the p tracks, then the code tracks, then the n
    # tracks, so that the driven code lines screen p from n. Code tracks
    # must stay below the gate contact and n tracks below the plates. A bit
    # drop is met3 and must clear the plates of the row below by the
    # 1.34 um of capm.11, hence the 1.05 um floor.
    set base(-1) $array_y
    for {set row 0} {$row < $rows} {incr row} {
        set bits [lsort -integer -decreasing -unique \
            [lsearch -all -inline -not -exact [lindex $plan $row] D]]
        set row_bits($row) $bits
        set count [llength $bits]
        set extra [expr {max(0.3, 1.05 + $track_pitch * (2 * $count - 1) + $track_width - 0.85, \
            1.05 + $track_pitch * (3 * $count - 1) + $track_width - 2.5)}]
        set extra [expr {ceil($extra * 20) / 20.0}]
        set base($row) [expr {$base([expr {$row - 1}]) + $unit_height + $extra}]
        set floor [expr {$base($row) - $extra + 1.05}]
        set slot 0
        foreach bit $bits {
            set p_y($row,$bit)    [expr {$floor + $track_pitch * $slot}]
            set code_y($row,$bit) [expr {$floor + $track_pitch * ($count + $slot)}]
            set n_y($row,$bit)    [expr {$floor + $track_pitch * (2 * $count + $slot)}]
            incr slot
        }
    }
    set base($rows) [expr {$base([expr {$rows - 1}]) + $unit_height + 0.3}]
    set array_top [expr {$base($rows) + $unit_height}]

    # ------------------------------------------------------------------
    # saulock_bank
    # ------------------------------------------------------------------

    draw::fresh saulock_bank

    # unit array in a ring of dummies
    set dummy_count 0
    foreach bit {0 1 2 3 4} {
        set unit_count($bit) 0
    }
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {$array_x + ($column + 1) * $unit_width}]
            set flip [expr {($column + 1) % 2}]
            set bit D
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
                set bit [lindex $plan $row $column]
            }
            if {$bit eq "D"} {
                apply $place saulock_bank_dummy XDUM_$dummy_count $x $base($row) $flip
                incr dummy_count
                continue
            }
            apply $place saulock_bank_unit XB${bit}_$unit_count($bit) $x $base($row) $flip
            incr unit_count($bit)
            lappend members($row,$bit) [list [expr {$x + $xc}] [expr {$flip ? -1 : 1}]]
        }
    }

    # left and right bus columns, bit then code for each bit
    set bus_index 0
    foreach bit {4 3 2 1 0} {
        foreach kind {bit code} {
            set left_bus($kind,$bit) [expr {14.0 - 0.8 * $bus_index}]
            set right_bus($kind,$bit) [expr {$cell_width - 14.4 + 0.8 * $bus_index}]
            set left_low($kind,$bit)   1e9
            set left_high($kind,$bit) -1e9
            set right_low($kind,$bit)  1e9
            set right_high($kind,$bit) -1e9
            incr bus_index
        }
    }

    # bit and code tracks with their drops
    for {set row 0} {$row < $rows} {incr row} {
        foreach bit $row_bits($row) {
            set yc $code_y($row,$bit)
            set yp $p_y($row,$bit)
            set yn $n_y($row,$bit)
            set top_c [expr {$yc + $track_width}]
            set top_p [expr {$yp + $track_width}]
            set top_n [expr {$yn + $track_width}]
            set p_end  -1e9
            set n_start 1e9

            # drops from each unit, p on the side its XCP sits
            foreach member $members($row,$bit) {
                lassign $member xm side
                draw::rect metal1 [expr {$xm - 0.145}] $yc [expr {$xm + 0.145}] [expr {$base($row) + 0.9}]
                draw::rect metal1 [expr {$xm - 0.2}] $yc [expr {$xm + 0.2}] $top_c
                apply $via  via1   [expr {$xm - 0.2}] $yc [expr {$xm + 0.2}] $top_c
                foreach net {p n} y0 [list $yp $yn] y1 [list $top_p $top_n] {
                    set sign [expr {$net eq "p" ? -$side : $side}]
                    set x0 [expr {$xm + min($sign * $drop_inner, $sign * $drop_outer)}]
                    set x1 [expr {$xm + max($sign * $drop_inner, $sign * $drop_outer)}]
                    draw::rect metal3 $x0 $y0 $x1 [expr {$base($row) + 3.3}]
                    apply $via  via2   $x0 $y0 $x1 $y1
                    if {$net eq "p"} {
                        set p_end [expr {max($p_end, $x1)}]
                    } else {
                        set n_start [expr {min($n_start, $x0)}]
                    }
                }
            }

            draw::rect metal2 $left_bus(code,$bit) $yc [expr {$right_bus(code,$bit) + 0.4}] $top_c
            draw::rect metal2 $left_bus(bit,$bit) $yp $p_end $top_p
            draw::rect metal2 $n_start $yn [expr {$right_bus(bit,$bit) + 0.4}] $top_n

            foreach {kind y0 y1} [list code $yc $top_c bit $yp $top_p] {
                apply $via via2 $left_bus($kind,$bit) $y0 [expr {$left_bus($kind,$bit) + 0.4}] $y1
                set left_low($kind,$bit)  [expr {min($left_low($kind,$bit), $y0)}]
                set left_high($kind,$bit) [expr {max($left_high($kind,$bit), $y1)}]
            }
            foreach {kind y0 y1} [list code $yc $top_c bit $yn $top_n] {
                apply $via via2 $right_bus($kind,$bit) $y0 [expr {$right_bus($kind,$bit) + 0.4}] $y1
                set right_low($kind,$bit)  [expr {min($right_low($kind,$bit), $y0)}]
                set right_high($kind,$bit) [expr {max($right_high($kind,$bit), $y1)}]
            }
        }
    }

    # ------------------------------------------------------------------
    # dc devices, one set a bit on each side
    # ------------------------------------------------------------------

    # Each pair sits beside the plates of one row, clear of the track
    # channels. The left pairs are flipped so that the pull-up source faces
    # the vdd rail and the pull-down source faces the vss spine.
    set pfet_x 1.8
    set nfet_x 5.0
    set pull_up   ""
    set pull_down ""
    set top_pair 0
    foreach bit {4 3 2 1 0} {
        set row [expr {4 - $bit}]
        set y [expr {$base($row) + 5.6}]
        set top_pair [expr {max($top_pair, $y + 1.2)}]
        foreach side {left right} {
            if {$side eq "left"} {
                set flip 1
                set sign 1
                set origin 0.0
            } else {
                set flip 0
                set sign -1
                set origin $cell_width
            }
            set xp [expr {$origin + $sign * $pfet_x}]
            set xn [expr {$origin + $sign * $nfet_x}]
            set suffix [expr {$side eq "left" ? "P" : "N"}]

            if {$pull_up eq ""} {
                set pull_up [draw::device sky130::sky130_fd_pr__pfet_01v8 XU$bit$suffix \
                    $xp $y $flip w 0.42 l 0.15 nf 1 guard 1 viagr 100]
                set pull_down [draw::device sky130::sky130_fd_pr__nfet_01v8 XD$bit$suffix \
                    $xn $y $flip w 0.42 l 0.15 nf 1 guard 1 viagl 100]
            } else {
                draw::device $pull_up   XU$bit$suffix $xp $y $flip
                draw::device $pull_down XD$bit$suffix $xn $y $flip
            }

            # pull-up source to its guard ring, pull-down source to the spine
            set a [expr {$xp - $sign * 0.905}]
            set b [expr {$xp - $sign * 0.105}]
            draw::rect metal1 [expr {min($a, $b)}] [expr {$y - 0.21}] [expr {max($a, $b)}] [expr {$y + 0.21}]
            set a [expr {$xn + $sign * 0.105}]
            set b [expr {$origin + $sign * 16.0}]
            draw::rect metal1 [expr {min($a, $b)}] [expr {$y - 0.21}] [expr {max($a, $b)}] [expr {$y + 0.21}]

            # drains and gates joined between the pair
            set a [expr {$xp + $sign * 0.105}]
            set b [expr {$xn - $sign * 0.105}]
            draw::rect metal1 [expr {min($a, $b)}] [expr {$y - 0.21}] [expr {max($a, $b)}] [expr {$y + 0.21}]
            set a [expr {$xp - $sign * 0.145}]
            set b [expr {$xn + $sign * 0.145}]
            draw::rect metal1 [expr {min($a, $b)}] [expr {$y + 0.415}] [expr {max($a, $b)}] [expr {$y + 0.6}]
            foreach x [list $xp $xn] {
                draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.8}] [expr {$x + 0.145}] [expr {$y - 0.415}]
            }
            set a [expr {$origin + $sign * 3.2}]
            set b [expr {$origin + $sign * 3.8}]
            set pad0 [expr {min($a, $b)}]
            set pad1 [expr {max($a, $b)}]
            draw::rect metal1 $pad0 [expr {$y - 0.7}] $pad1 [expr {$y + 0.21}]
            apply $via via1  $pad0 [expr {$y - 0.7}] $pad1 [expr {$y - 0.1}]
            draw::rect metal1 $pad0 [expr {$y + 0.415}] $pad1 [expr {$y + 1.1}]
            apply $via via1  $pad0 [expr {$y + 0.5}] $pad1 [expr {$y + 1.1}]

            # wires to the buses
            foreach {kind y0 y1} [list bit [expr {$y - 0.7}] [expr {$y - 0.1}] \
                                       code [expr {$y + 0.5}] [expr {$y + 1.1}]] {
                if {$side eq "left"} {
                    set bus $left_bus($kind,$bit)
                    draw::rect metal2 $pad0 $y0 [expr {$bus + 0.4}] $y1
                    set left_low($kind,$bit)  [expr {min($left_low($kind,$bit), $y0)}]
                    set left_high($kind,$bit) [expr {max($left_high($kind,$bit), $y1)}]
                } else {
                    set bus $right_bus($kind,$bit)
                    draw::rect metal2 $bus $y0 $pad1 $y1
                    set right_low($kind,$bit)  [expr {min($right_low($kind,$bit), $y0)}]
                    set right_high($kind,$bit) [expr {max($right_high($kind,$bit), $y1)}]
                }
                apply $via via2 $bus $y0 [expr {$bus + 0.4}] $y1
            }
        }
    }

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    # vss spines, row rails and the bar under the array
    foreach {x0 x1} [list 15.0 16.0 [expr {$cell_width - 16.0}] [expr {$cell_width - 15.0}]] {
        draw::rect metal1 $x0 1.8 $x1 $array_top
    }
    for {set row -1} {$row <= $rows} {incr row} {
        set y0 [expr {$base($row) + $rail_low}]
        set y1 [expr {$base($row) + $unit_height}]
        draw::rect metal1 15.5 $y0 [expr {$array_x + 0.5}] $y1
        draw::rect metal1 [expr {$cell_width - $array_x - 0.5}] $y0 [expr {$cell_width - 15.5}] $y1
    }
    draw::rect metal1 15.0 1.8 [expr {$cell_width - 15.0}] 2.8

    # vdd rails and the bar along the bottom edge
    draw::rect metal1 0 0 1.0 $top_pair
    draw::rect metal1 [expr {$cell_width - 1.0}] 0 $cell_width $top_pair
    draw::rect metal1 0 0 $cell_width 1.0

    # ------------------------------------------------------------------
    # Buses and bottom pins
    # ------------------------------------------------------------------

    set pin_x(4) [expr {$centre_x - 36.0}]
    set pin_x(3) [expr {$centre_x - 30.0}]
    set pin_x(2) [expr {$centre_x - 24.0}]
    set pin_x(1) [expr {$centre_x - 18.0}]
    set pin_x(0) [expr {$centre_x - 12.0}]

    # code fan-out from the left buses to the bottom edge
    foreach bit {4 3 2 1 0} {
        set y0 [expr {3.4 + 0.7 * (4 - $bit)}]
        set y1 [expr {$y0 + 0.4}]
        set bus $left_bus(code,$bit)
        set x $pin_x($bit)
        set left_low(code,$bit) $y0
        draw::rect metal2 $bus $y0 [expr {$x + 0.2}] $y1
        apply $via via2   $bus $y0 [expr {$bus + 0.4}] $y1
        draw::rect metal3 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] $y1
        apply $via via2   [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
        apply $via via2   [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] 0.7
        draw::rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }

    # bus columns
    foreach bit {4 3 2 1 0} {
        foreach kind {bit code} {
            set x $left_bus($kind,$bit)
            draw::rect metal3 $x $left_low($kind,$bit) [expr {$x + 0.4}] $left_high($kind,$bit)
            set x $right_bus($kind,$bit)
            draw::rect metal3 $x $right_low($kind,$bit) [expr {$x + 0.4}] $right_high($kind,$bit)
        }
    }

    # ------------------------------------------------------------------
    # Tank strips, jumpers over the top dummies, buses and pins
    # ------------------------------------------------------------------

    set bus_height 2.0
    set level_a  [expr {$array_top + 3.5}]
    set level_b  [expr {$level_a + $bus_height + 2.6}]
    set level_c  [expr {$level_b + $bus_height + 2.6}]
    # fixed plates: side as in the schematic, inner edges 12.535 um
    # either side of the centre, beside the tank stubs
    set fixed_side   14.35
    set fixed_half   [expr {$fixed_side / 2.0}]
    set fixed_offset [expr {12.535 + $fixed_half}]
    set fixed_y  [expr {$level_c + $bus_height + 0.4 + $fixed_half + 0.2}]
    set cell_top [expr {$fixed_y + $fixed_half + 0.2 + 0.4}]

    # strips over the plates of each column
    set strips {}
    for {set column 0} {$column < $columns} {incr column} {
        set xm [expr {$array_x + ($column + 1.5) * $unit_width}]
        set side [expr {($column + 1) % 2 ? 1 : -1}]
        set used {}
        for {set row 0} {$row < $rows} {incr row} {
            if {[lindex $plan $row $column] ne "D"} {
                lappend used $row
            }
        }
        set first [lindex $used 0]
        set blocked [expr {[lindex $used end] + 1}]
        foreach net {p n} {
            set sign [expr {$net eq "p" ? $side : -$side}]
            set x0 [expr {$xm + min($sign * $plate_inner, $sign * $plate_outer)}]
            set x1 [expr {$xm + max($sign * $plate_inner, $sign * $plate_outer)}]
            set mid [expr {($x0 + $x1) / 2.0}]
            lappend strips [list $x0 $net $x1]

            # Between plates the strip gives up 0.6 um on its inner edge to
            # stay clear of the bit drops beside the switch.
            set a0 [expr {$sign > 0 ? $x0 + 0.6 : $x0}]
            set a1 [expr {$sign > 0 ? $x1 : $x1 - 0.6}]
            draw::rect metal4 $a0 [expr {$base($first) + 3.245}] $a1 [expr {$base($blocked) + 2.5}]
            apply $via  via4   [expr {$a0 + 0.2}] [expr {$base($blocked) + 0.8}] [expr {$a1 - 0.2}] [expr {$base($blocked) + 2.3}]

            # The jumper narrows over the dummy plates to cut its
            # capacitance to vss.
            draw::rect metal5 $a0 [expr {$base($blocked) + 0.6}] $a1 [expr {$base($blocked) + 2.6}]
            draw::rect metal5 [expr {$mid - 1.0}] [expr {$base($blocked) + 2.6}] [expr {$mid + 1.0}] $array_top
            draw::rect metal5 $x0 $array_top $x1 [expr {$array_top + 1.9}]
            draw::rect metal4 $x0 [expr {$array_top + 0.1}] $x1 [expr {$array_top + 0.5}]
            apply $via  via4   [expr {$x0 + 0.2}] [expr {$array_top + 0.3}] [expr {$x1 - 0.2}] [expr {$array_top + 1.7}]
        }
    }

    # Columns alternate in orientation, so neighbouring strips of one net
    # face each other and merge into one group above the array. The merge
    # starts 0.5 um up to keep wide-met4 spacing to the plate contacts.
    set groups {}
    set group {}
    foreach strip [lsort -real -index 0 $strips] {
        lassign $strip x0 net x1
        if {[llength $group] && [lindex $group 1] eq $net} {
            lset group 2 $x1
        } else {
            if {[llength $group]} {
                lappend groups $group
            }
            set group $strip
        }
    }
    lappend groups $group

    # p on A and n on B at the left, mirrored at the right
    foreach key {a_left a_right b_left b_right} {
        set span($key) {}
    }
    foreach group $groups {
        lassign $group x0 net x1
        set half [expr {$x1 < $centre_x ? "left" : "right"}]
        set level [expr {($net eq "p") == ($half eq "left") ? "a" : "b"}]
        lappend span(${level}_$half) $x0 $x1
    }
    set bus_a_left  [list [tcl::mathfunc::min {*}$span(a_left)] [tcl::mathfunc::max {*}$span(a_left)]]
    set bus_a_right [list [tcl::mathfunc::min {*}$span(a_right)] [tcl::mathfunc::max {*}$span(a_right)]]
    set bus_b_left  [list [tcl::mathfunc::min {*}$span(b_left)] [expr {$centre_x - 14.0}]]
    set bus_b_right [list [expr {$centre_x - 12.0}] [tcl::mathfunc::max {*}$span(b_right)]]

    # Groups bound for B pass under the A bus through a 2 um neck.
    foreach group $groups {
        lassign $group x0 net x1
        set half [expr {$x1 < $centre_x ? "left" : "right"}]
        set low [expr {$array_top + 0.5}]
        if {($net eq "p") == ($half eq "left")} {
            draw::rect metal4 $x0 $low $x1 [expr {$level_a + $bus_height}]
            apply $via  via4   [expr {$x0 + 0.2}] [expr {$level_a + 0.3}] [expr {$x1 - 0.2}] [expr {$level_a + 1.7}]
            continue
        }
        lassign [set bus_a_$half] a0 a1
        set mid [expr {($x0 + $x1) / 2.0}]
        if {$x1 > $a0 && $x0 < $a1} {
            draw::rect metal4 $x0 $low $x1 [expr {$level_a - 0.6}]
            draw::rect metal4 [expr {$mid - 1.0}] [expr {$level_a - 0.6}] [expr {$mid + 1.0}] \
                               [expr {$level_a + $bus_height + 0.6}]
            set low [expr {$level_a + $bus_height + 0.6}]
        }
        draw::rect metal4 $x0 $low $x1 [expr {$level_b + $bus_height}]
        set v0 [expr {$x0 + 0.2}]
        set v1 [expr {$x1 - 0.2}]
        if {$half eq "left"} {
            set v1 [expr {min($v1, $centre_x - 14.2)}]
        }
        apply $via via4 $v0 [expr {$level_b + 0.3}] $v1 [expr {$level_b + 1.7}]
    }

    foreach {level bus} [list $level_a $bus_a_left $level_a $bus_a_right \
                              $level_b $bus_b_left $level_b $bus_b_right] {
        lassign $bus x0 x1
        draw::rect metal5 $x0 $level $x1 [expr {$level + $bus_height}]
    }

    # The two nets must cross once near the centre. p reaches its stub
    # along B and n climbs to C over the p stub, and this crossing is the
    # only part of the tank routing without a mirror image.
    draw::rect metal5 [expr {$centre_x - 16.0}] $level_b [expr {$centre_x - 14.0}] [expr {$level_c + $bus_height}]
    draw::rect metal5 [expr {$centre_x - 16.0}] $level_c [expr {$centre_x + 12.0}] [expr {$level_c + $bus_height}]

    # pin stubs, necked where the other net passes over
    set stub_p0 [expr {$centre_x - 12.0}]
    set stub_p1 [expr {$centre_x - 8.0}]
    set stub_n0 [expr {$centre_x + 8.0}]
    set stub_n1 [expr {$centre_x + 12.0}]
    foreach {x0 x1 neck} [list $stub_p0 $stub_p1 $level_c $stub_n0 $stub_n1 $level_b] {
        set mid [expr {($x0 + $x1) / 2.0}]
        draw::rect metal4 $x0 $level_a $x1 [expr {$neck - 0.6}]
        draw::rect metal4 [expr {$mid - 1.0}] [expr {$neck - 0.6}] [expr {$mid + 1.0}] [expr {$neck + $bus_height + 0.6}]
        draw::rect metal4 $x0 [expr {$neck + $bus_height + 0.6}] $x1 $cell_top
    }
    apply $via via4 [expr {$stub_p0 + 0.2}] [expr {$level_b + 0.3}] [expr {$stub_p1 - 0.2}] [expr {$level_b + 1.7}]
    apply $via via4 [expr {$stub_n0 + 0.2}] [expr {$level_c + 0.3}] [expr {$stub_n1 - 0.2}] [expr {$level_c + 1.7}]

    # ------------------------------------------------------------------
    # Fixed plates beside the stubs
    # ------------------------------------------------------------------

    set fixed_cell [draw::device sky130::sky130_fd_pr__cap_mim_m3_1 XF1 \
        [expr {$centre_x - $fixed_offset}] $fixed_y 1 w $fixed_side l $fixed_side]
    draw::device $fixed_cell XF2 [expr {$centre_x + $fixed_offset}] $fixed_y 0

    # top plates onto the stubs, bottom plates down to the B groups below
    # from the contact column 0.67 um outside each plate
    set reach [expr {$fixed_half - 1.065}]
    set strap [expr {$fixed_offset + $fixed_half + 0.67}]
    draw::rect metal4 [expr {$stub_p0 - 0.3}] [expr {$fixed_y - $reach}] [expr {$stub_p0 + 0.1}] [expr {$fixed_y + $reach}]
    draw::rect metal4 [expr {$stub_n1 - 0.1}] [expr {$fixed_y - $reach}] [expr {$stub_n1 + 0.3}] [expr {$fixed_y + $reach}]
    draw::rect metal4 [expr {$centre_x - $strap - 0.24}] [expr {$level_b + 1.0}] \
                       [expr {$centre_x - $strap + 0.24}] [expr {$fixed_y - $fixed_half + 0.065}]
    draw::rect metal4 [expr {$centre_x + $strap - 0.24}] [expr {$level_b + 1.0}] \
                       [expr {$centre_x + $strap + 0.24}] [expr {$fixed_y - $fixed_half + 0.065}]

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    draw::rect metal2 [expr {$centre_x + 3.5}] 0 [expr {$centre_x + 4.5}] 1.0
    draw::pin vdd    1 metal2 [expr {$centre_x + 3.5}] 0 [expr {$centre_x + 4.5}] 1.0
    apply $via via1 [expr {$centre_x + 3.5}] 0.2 [expr {$centre_x + 4.5}] 0.8
    draw::rect metal2 [expr {$centre_x - 4.5}] 0 [expr {$centre_x - 3.5}] 2.8
    apply $via via1 [expr {$centre_x - 4.5}] 1.9 [expr {$centre_x - 3.5}] 2.7
    draw::pin vss    2 metal2 [expr {$centre_x - 4.5}] 0 [expr {$centre_x - 3.5}] 1.0
    draw::pin tank_p 3 metal4 $stub_p0 [expr {$cell_top - 1.0}] $stub_p1 $cell_top
    draw::pin tank_n 4 metal4 $stub_n0 [expr {$cell_top - 1.0}] $stub_n1 $cell_top
    set index 5
    foreach bit {4 3 2 1 0} {
        draw::pin code$bit $index metal2 [expr {$pin_x($bit) - 0.5}] 0 [expr {$pin_x($bit) + 0.5}] 1.0
        incr index
    }

    save saulock_bank
    writeall force $switch_cell $unit_cap_cell $pull_up $pull_down $fixed_cell

    draw::leave $saved
}

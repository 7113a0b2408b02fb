# ----------------------------------------------------------------------
# draw.tcl  drawing helpers shared by the cell scripts under layout/
# ----------------------------------------------------------------------

# Sizes are in um and land on Magic's internal grid of 5 nm (200 to the
# um), whatever units the caller has set: box values reads the caller's
# units, so each helper works in internal units and sets them back.

namespace eval draw {}

# A cell script works in units and snap of its own, between enter, which
# returns the caller's settings, and leave, which puts them back.
proc draw::enter {unit} {
    set saved [list [lindex [units] 0] [snap]]
    units $unit
    snap internal
    return $saved
}

proc draw::leave {saved} {
    units [lindex $saved 0]
    snap [lindex $saved 1]
}

proc draw::grid {value} {
    return [expr {round($value * 200)}]
}

# Runs script in internal units, and restores the caller's units. The
# query answers with two words, such as "microns noprint", and only the
# first one is a unit.
proc draw::internal {script} {
    set saved [lindex [units] 0]
    units internal
    catch {uplevel 1 $script} result options
    units $saved
    return -options $options $result
}

# Loads the cell, created if it does not exist, and empties it, so that
# neither a stale file of an earlier run nor an instance of it is kept.
proc draw::fresh {name} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
    }
    load $name
    foreach instance [cellname list childinst $name] {
        select cell $instance
        delete
    }
    internal {
        box values -1000000 -1000000 1000000 1000000
        erase *
        erase labels
    }
    select clear
}

proc draw::rect {layer x0 y0 x1 y1} {
    internal {
        box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
                   [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
        paint $layer
    }
}

# A port: a label over the area and its index in the cell's port order.
proc draw::pin {name index layer x0 y0 x1 y1} {
    internal {
        box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
        label $name center $layer
        port make $index
    }
}

# A generated device (sky130::...) or an existing cell, turned sideways
# when flip is set, with the centre of its bounding box moved onto x y.
# Returns the name of the instance's cell, for placing copies of it.
proc draw::device {generator instance x y flip args} {
    internal {
        box values 0 0 0 0
        if {[string match sky130::* $generator]} {
            magic::gencell $generator $instance {*}$args
        } else {
            getcell $generator
            identify $instance
        }
        select cell $instance
        if {$flip} {
            sideways
        }
        lassign [box values] llx lly urx ury
        set dx [expr {[grid $x] - ($llx + $urx) / 2}]
        set dy [expr {[grid $y] - ($lly + $ury) / 2}]
        if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
        if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
        select clear
    }
    return [instance list celldef $instance]
}

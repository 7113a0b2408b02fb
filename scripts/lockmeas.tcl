# ----------------------------------------------------------------------
# lockmeas.tcl  lock, slip, duty and wake-up from edge lists
# ----------------------------------------------------------------------

namespace eval lockmeas {
    variable tolerance 0.02
}

# ----------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------

# Reads an ngspice wrdata file: pairs of columns (time value) per vector.
# Returns a dict of column index to {times values}. Any line that is not
# all numbers, or has another width than the first, is an error.
proc lockmeas::read_wrdata {path count} {
    set channel [open $path r]
    set times {}
    for {set column 0} {$column < $count} {incr column} {
        set values($column) {}
    }
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 * $count} {
            close $channel
            error "$path line $line_number: [llength $words] columns, expected [expr {2 * $count}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                error "$path line $line_number: '$word' is not a number"
            }
        }
        lappend times [lindex $words 0]
        for {set column 0} {$column < $count} {incr column} {
            lappend values($column) [lindex $words [expr {2 * $column + 1}]]
        }
    }
    close $channel
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    set result [dict create]
    for {set column 0} {$column < $count} {incr column} {
        dict set result $column [list $times $values($column)]
    }
    return $result
}

# Interpolated times at which a waveform crosses level in one direction
# (rise or fall).
proc lockmeas::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# First time, at or after after, that the positive peaks of an
# oscillation reach share of their mean between from and to.
proc lockmeas::settled {times values from to share {after ""}} {
    set peaks {}
    set previous [lindex $values 0]
    set rising 0
    foreach time $times value $values {
        if {$value < $previous && $rising && $previous > 0} {
            lappend peaks [list $time $previous]
        }
        set rising [expr {$value > $previous}]
        set previous $value
    }
    set sum 0.0
    set count 0
    foreach peak $peaks {
        if {[lindex $peak 0] >= $from && [lindex $peak 0] <= $to} {
            set sum [expr {$sum + [lindex $peak 1]}]
            incr count
        }
    }
    if {$count == 0} {
        error "no oscillation between $from and $to"
    }
    set level [expr {$share * $sum / $count}]
    foreach peak $peaks {
        if {$after ne "" && [lindex $peak 0] < $after} {
            continue
        }
        if {[lindex $peak 1] >= $level} {
            return [lindex $peak 0]
        }
    }
    error "the oscillation never reaches $level"
}

# ----------------------------------------------------------------------
# Phase against the carrier
# ----------------------------------------------------------------------

# Unwrapped phase, in cycles, of each clock edge against the carrier's
# rising edges: carrier cycles elapsed at the edge less the edge's own
# index. Edges outside the carrier's span are dropped. Returns a list of
# {time phase} pairs.
proc lockmeas::phase {clock_edges carrier_edges} {
    set carrier_count [llength $carrier_edges]
    if {$carrier_count < 2} {
        error "fewer than two carrier edges"
    }
    set result {}
    set index 0
    set edge_number 0
    foreach edge $clock_edges {
        if {$edge < [lindex $carrier_edges 0] || $edge >= [lindex $carrier_edges end]} {
            continue
        }
        while {[lindex $carrier_edges [expr {$index + 1}]] <= $edge} {
            incr index
        }
        set start [lindex $carrier_edges $index]
        set period [expr {[lindex $carrier_edges [expr {$index + 1}]] - $start}]
        set cycles [expr {$index + ($edge - $start) / $period}]
        lappend result [list $edge [expr {$cycles - $edge_number}]]
        incr edge_number
    }
    return $result
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Lock, slips, period error, duty and wake-up from the clock's rising
# and falling edges and the carrier's rising edges. The hold window runs
# from hold_start to the last carrier edge. Times in seconds.
proc lockmeas::figures {clock_rise clock_fall carrier_rise enable_time hold_start} {
    variable tolerance

    set track [phase $clock_rise $carrier_rise]
    set hold {}
    foreach point $track {
        if {[lindex $point 0] >= $hold_start} {
            lappend hold $point
        }
    }
    if {[llength $hold] < 65} {
        error "[llength $hold] clock edges in the hold window, at least 65 needed"
    }

    # slips and drift in the hold window
    set first [lindex $hold 0 1]
    set last [lindex $hold end 1]
    set slips 0
    set previous_step 0
    set sum 0.0
    foreach point $hold {
        set step [expr {round([lindex $point 1] - $first)}]
        incr slips [expr {abs($step - $previous_step)}]
        set previous_step $step
        set sum [expr {$sum + [lindex $point 1]}]
    }
    set drift [expr {abs($last - $first)}]
    set mean [expr {$sum / [llength $hold]}]

    # period over the last 64 cycles
    set end_edge [lindex $hold end 0]
    set start_edge [lindex $hold end-64 0]
    set clock_period [expr {($end_edge - $start_edge) / 64.0}]
    set carrier_in {}
    foreach edge $carrier_rise {
        if {$edge >= $start_edge && $edge <= $end_edge} {
            lappend carrier_in $edge
        }
    }
    if {[llength $carrier_in] < 2} {
        error "no carrier cycle in the last 64 clock cycles"
    }
    set carrier_period [expr {([lindex $carrier_in end] - [lindex $carrier_in 0]) / double([llength $carrier_in] - 1)}]
    set error_pct [expr {100.0 * abs($clock_period - $carrier_period) / $carrier_period}]

    # duty over the last 64 cycles
    set high 0.0
    set cycles 0
    foreach rise $clock_rise {
        if {$rise < $start_edge || $rise >= $end_edge} {
            continue
        }
        foreach fall $clock_fall {
            if {$fall > $rise} {
                set high [expr {$high + $fall - $rise}]
                incr cycles
                break
            }
        }
    }
    if {$cycles < 64} {
        error "$cycles clock pulses in the last 64 cycles"
    }
    set duty_pct [expr {100.0 * $high / ($cycles * $clock_period)}]

    # lock: the first edge after the last one that strays from the mean
    set locked_at ""
    if {$drift < $tolerance} {
        set stray -1
        for {set index 0} {$index < [llength $track]} {incr index} {
            if {abs([lindex $track $index 1] - $mean) > $tolerance} {
                set stray $index
            }
        }
        if {$stray + 1 < [llength $track]} {
            set locked_at [lindex $track [expr {$stray + 1}] 0]
        }
    }

    return [dict create slips $slips drift $drift mean $mean \
        error_pct $error_pct duty_pct $duty_pct locked_at $locked_at \
        wakeup_ns [expr {$locked_at eq "" ? "nan" : 1e9 * ($locked_at - $enable_time)}]]
}

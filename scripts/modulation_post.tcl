# ----------------------------------------------------------------------
# modulation_post.tcl  clock figures through a modulated carrier
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lockmeas.tcl]

namespace eval modulation {
    variable names {cal_done_ns cal_done_held locked_before carrier_low_ns carrier_back_ns
        period_max_ps period_min_ps pulse_min_ps period_max_ratio period_min_ratio pulse_min_ratio
        low_mhz low_error_pct relock_ns lock_error_pct slips}
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Figures of a wrdata file of clk_out, carrier, en and cal_done. The
# carrier is low from low_start to back (seconds), and the clock was
# calibrated on a carrier of frequency (Hz). Crossings of the carrier
# while it is low are ignored. Returns a dict keyed by the names above,
# with nan where the clock gave nothing to measure.
proc modulation::figures {path vdd low_start back frequency} {
    foreach {name value} [list low_start $low_start back $back frequency $frequency vdd $vdd] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    if {$back <= $low_start} {
        error "the carrier returns at $back s, before it goes low at $low_start s"
    }

    set waves [lockmeas::read_wrdata $path 4]
    lassign [dict get $waves 0] times clock
    lassign [dict get $waves 1] - carrier
    lassign [dict get $waves 2] - enable
    lassign [dict get $waves 3] - done
    set half [expr {$vdd / 2}]
    set end [lindex $times end]
    if {$end <= $back} {
        error "$path ends at $end s, before the carrier returns at $back s"
    }
    set period [expr {1.0 / $frequency}]

    set enable_edges [lockmeas::crossings $times $enable $half rise]
    if {[llength $enable_edges] == 0} {
        error "en never rises"
    }
    set enable_time [lindex $enable_edges 0]
    set clock_rise [lockmeas::crossings $times $clock $half rise]
    set clock_fall [lockmeas::crossings $times $clock $half fall]
    set carrier_rise [lockmeas::crossings $times $carrier 0.0 rise]
    set result [dict create \
        carrier_low_ns [expr {1e9 * ($low_start - $enable_time)}] \
        carrier_back_ns [expr {1e9 * ($back - $enable_time)}]]

    # cal_done: first rise, then no fall and high at the end
    set done_rises [lockmeas::crossings $times $done $half rise]
    if {[llength $done_rises] == 0} {
        dict set result cal_done_ns nan
        dict set result cal_done_held 0
        set done_time ""
    } else {
        set done_time [lindex $done_rises 0]
        dict set result cal_done_ns [expr {1e9 * ($done_time - $enable_time)}]
        set falls 0
        foreach edge [lockmeas::crossings $times $done $half fall] {
            incr falls [expr {$edge > $done_time}]
        }
        dict set result cal_done_held [expr {$falls == 0 && [lindex $done end] > $half}]
    }

    # lock over the 100 ns before the carrier goes low
    set before {}
    foreach edge $carrier_rise {
        if {$edge >= $low_start - 100e-9 && $edge <= $low_start} {
            lappend before $edge
        }
    }
    if {[llength $before] < 2} {
        error "no carrier cycle in the 100 ns before $low_start s"
    }
    set track [lockmeas::phase $clock_rise $before]
    if {[llength $track] < 2} {
        dict set result locked_before 0
    } else {
        set phases [lmap point $track {lindex $point 1}]
        set spread [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
        dict set result locked_before [expr {$spread < $lockmeas::tolerance}]
    }

    # periods and pulses from cal_done to the end
    if {$done_time eq ""} {
        foreach name {period_max_ps period_min_ps pulse_min_ps period_max_ratio period_min_ratio pulse_min_ratio} {
            dict set result $name nan
        }
    } else {
        set result [dict merge $result [pulses $clock_rise $clock_fall $done_time $end]]
        foreach name {period_max period_min pulse_min} {
            set width [dict get $result ${name}_ps]
            dict set result ${name}_ps [expr {1e12 * $width}]
            dict set result ${name}_ratio [expr {$width / $period}]
        }
    }

    # mean frequency while the carrier is low
    set low {}
    foreach edge $clock_rise {
        if {$edge >= $low_start && $edge <= $back} {
            lappend low $edge
        }
    }
    if {[llength $low] < 2} {
        dict set result low_mhz nan
        dict set result low_error_pct nan
    } else {
        set mean [expr {([llength $low] - 1) / ([lindex $low end] - [lindex $low 0])}]
        dict set result low_mhz [expr {$mean / 1e6}]
        dict set result low_error_pct [expr {100.0 * ($mean - $frequency) / $frequency}]
    }

    # relock after the return, judged as a wake-up with its hold window
    # over the last 300 ns
    set returned {}
    foreach edge $carrier_rise {
        if {$edge >= $back} {
            lappend returned $edge
        }
    }
    if {[llength $returned] < 2} {
        error "no carrier cycle after its return at $back s"
    }
    set hold_start [expr {$end - 300e-9}]
    set after {}
    set held 0
    foreach edge $clock_rise {
        if {$edge >= $back} {
            lappend after $edge
        }
        incr held [expr {$edge >= $hold_start}]
    }
    if {$held < 65} {
        foreach name {relock_ns lock_error_pct slips} {
            dict set result $name nan
        }
    } else {
        set lock [lockmeas::figures $after $clock_fall $returned $back $hold_start]
        dict set result relock_ns [dict get $lock wakeup_ns]
        dict set result lock_error_pct [dict get $lock error_pct]
        dict set result slips [dict get $lock slips]
    }
    return $result
}

# Longest and shortest rising-edge period and shortest high or low pulse
# from the first rise after start to end, in seconds, as a dict of
# period_max_ps, period_min_ps and pulse_min_ps. The time from the last
# rise to end counts as a period, so a clock that stops shows.
proc modulation::pulses {rises falls start end} {
    set edges {}
    foreach edge $rises {
        if {$edge > $start} {
            lappend edges [list $edge rise]
        }
    }
    if {[llength $edges] < 2} {
        error "fewer than two clock edges after $start s"
    }
    foreach edge $falls {
        if {$edge > $start} {
            lappend edges [list $edge fall]
        }
    }
    set edges [lsort -real -index 0 $edges]

    set periods {}
    set widths {}
    set last_rise ""
    set previous ""
    foreach item $edges {
        lassign $item time kind
        if {$previous ne ""} {
            if {[lindex $previous 1] eq $kind} {
                error "two clock ${kind}s in a row at [lindex $previous 0] and $time s"
            }
            lappend widths [expr {$time - [lindex $previous 0]}]
        }
        if {$kind eq "rise"} {
            if {$last_rise ne ""} {
                lappend periods [expr {$time - $last_rise}]
            }
            set last_rise $time
        }
        set previous $item
    }
    lappend periods [expr {$end - $last_rise}]
    return [dict create period_max_ps [tcl::mathfunc::max {*}$periods] \
        period_min_ps [tcl::mathfunc::min {*}[lrange $periods 0 end-1]] \
        pulse_min_ps [tcl::mathfunc::min {*}$widths]]
}

proc modulation::print {result} {
    variable names
    foreach name $names {
        set value [dict get $result $name]
        if {$value eq "nan" || [string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

# tclsh scripts/modulation_post.tcl LOW_START BACK FREQUENCY reads
# modulation.txt in $SIGNOFF_DIR.
if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 3} {
        error "usage: modulation_post.tcl low_start back frequency"
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
    modulation::print [modulation::figures [file join $folder modulation.txt] $vdd {*}$argv]
}

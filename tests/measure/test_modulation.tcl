# ----------------------------------------------------------------------
# test_modulation.tcl  modulation figures from generated waveforms
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts modulation_post.tcl]

namespace eval modulation_test {
    variable vdd 1.8
    variable step 20e-12
    variable carrier 915e6
    variable enable 20e-9
    variable locked 100e-9
    variable low_start [expr {ceil(400e-9 * 915e6) / 915e6}]
    variable back [expr {$low_start + round(200e-9 * 915e6) / 915e6}]
    variable end [expr {$back + 500e-9}]
    variable free [expr {0.99 * 915e6}]
    variable pull 40e-9
    variable pull_cycles 0.4
    variable duty 0.4
    variable freeze {}
    variable slip {}
}

# ----------------------------------------------------------------------
# Generated run
# ----------------------------------------------------------------------

# Clock phase in cycles: 5% slow until locked, locked at 0.3 cycle, at
# free while the carrier is low (held still over freeze {start length}),
# then pulled in by pull_cycles over pull after the return, with one
# cycle slipped over 10 ns from slip, where given.
proc modulation_test::phase {time} {
    variable carrier
    variable locked
    variable low_start
    variable back
    variable free
    variable pull
    variable pull_cycles
    variable freeze
    variable slip
    if {$time < $locked} {
        return [expr {0.95 * $carrier * $time + 0.05 * $carrier * $locked + 0.3}]
    }
    if {$time < $low_start} {
        return [expr {$carrier * $time + 0.3}]
    }
    lassign [concat $freeze 0.0 0.0] start length
    set held [expr {min($length, max(0.0, min($time, $back) - $start))}]
    set at_back [expr {$carrier * $low_start + 0.3 + $free * ($back - $low_start - $length)}]
    if {$time < $back} {
        return [expr {$carrier * $low_start + 0.3 + $free * ($time - $low_start - $held)}]
    }
    set offset [expr {$at_back - $carrier * $back + $pull_cycles * min(1.0, ($time - $back) / $pull)}]
    if {$slip ne ""} {
        set offset [expr {$offset + min(1.0, max(0.0, ($time - $slip) / 10e-9))}]
    }
    return [expr {$carrier * $time + $offset}]
}

# A trapezoid of vdd from a phase, rising at whole cycles and falling at
# duty, with straight edges 0.06 cycle long, so that the interpolated
# crossings are exact.
proc modulation_test::clock {phase} {
    variable vdd
    variable duty
    set width 0.03
    set fraction [expr {$phase - floor($phase)}]
    if {$fraction < $width} {
        set level [expr {0.5 + 0.5 * $fraction / $width}]
    } elseif {$fraction < $duty - $width} {
        set level 1.0
    } elseif {$fraction < $duty + $width} {
        set level [expr {0.5 - 0.5 * ($fraction - $duty) / $width}]
    } elseif {$fraction < 1.0 - $width} {
        set level 0.0
    } else {
        set level [expr {0.5 - 0.5 * (1.0 - $fraction) / $width}]
    }
    return [expr {$vdd * $level}]
}

# wrdata columns of clk_out, carrier (150 mV, 20% while low), en and
# cal_done, which rises at done and falls over drop {start length}
proc modulation_test::write {path done {drop {}}} {
    variable vdd
    variable step
    variable carrier
    variable enable
    variable low_start
    variable back
    variable end
    set two_pi [expr {2 * acos(-1)}]
    set channel [open $path w]
    set count [expr {int(round($end / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set amplitude [expr {$time >= $low_start && $time < $back ? 0.03 : 0.15}]
        set wave [expr {$amplitude * sin($two_pi * $carrier * $time)}]
        set en [expr {$time >= $enable ? $vdd : 0.0}]
        set high [expr {$time >= $done}]
        if {[llength $drop] == 2 && $time >= [lindex $drop 0] && $time < [lindex $drop 0] + [lindex $drop 1]} {
            set high 0
        }
        set words [list [clock [phase $time]] $wave $en [expr {$high ? $vdd : 0.0}]]
        puts $channel [join [lmap word $words {format "%.9e %.6g" $time $word}]]
    }
    close $channel
}

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_modulation_[pid].txt]
set period [expr {1.0 / $modulation_test::carrier}]
set low_start $modulation_test::low_start
set back $modulation_test::back

# known answer: 1% slow while low, 0.4 cycle pulled in over 40 ns after
# the return, so the last edge more than 0.02 cycle from the final phase
# is 38 ns after it, and the fastest period is 915/925 of the carrier's
modulation_test::write $path 150e-9
set result [modulation::figures $path 1.8 $low_start $back 915e6]
harness::near "cal_done from en" [dict get $result cal_done_ns] 130.0 0.05
harness::equal "cal_done held" [dict get $result cal_done_held] 1
harness::equal "locked before" [dict get $result locked_before] 1
harness::near "carrier low from en" [dict get $result carrier_low_ns] [expr {1e9 * ($low_start - 20e-9)}] 0.05
harness::near "frequency while low" [dict get $result low_mhz] [expr {0.99 * 915}] 0.02
harness::near "error while low" [dict get $result low_error_pct] -1.0 0.002
harness::near "relock" [dict get $result relock_ns] 38.5 0.7
harness::equal "slips" [dict get $result slips] 0
harness::near "lock error" [dict get $result lock_error_pct] 0.0 0.001
harness::near "longest period" [dict get $result period_max_ratio] [expr {1 / 0.99}] 0.001
harness::near "shortest period" [dict get $result period_min_ratio] [expr {915.0 / 925.0}] 0.001
harness::near "shortest pulse" [dict get $result pulse_min_ratio] [expr {0.4 * 915.0 / 925.0}] 0.001
harness::near "longest period in ps" [dict get $result period_max_ps] [expr {1e12 * $period / 0.99}] 1.0

# a clock held high for 30 ns while low, a slip 300 ns after the return,
# and cal_done low for 20 ns
set dropped [modulation_test::phase $low_start]
set modulation_test::freeze [list [expr {$low_start + (floor($dropped) + 40.2 - $dropped) / $modulation_test::free}] 30e-9]
set modulation_test::slip [expr {$back + 300e-9}]
modulation_test::write $path 150e-9 [list [expr {$back + 100e-9}] 20e-9]
set result [modulation::figures $path 1.8 $low_start $back 915e6]
harness::near "stopped clock" [dict get $result period_max_ps] [expr {1e12 * (1 / $modulation_test::free + 30e-9)}] 1.0
harness::equal "cal_done dropped" [dict get $result cal_done_held] 0
harness::equal "slip after the return" [dict get $result slips] 1
harness::equal "no relock with a slip" [dict get $result relock_ns] nan
harness::near "cal_done from en, second run" [dict get $result cal_done_ns] 130.0 0.05

# bad times, a garbled line and a missing file fail
harness::fails "return before the drop" {modulation::figures $path 1.8 $back $low_start 915e6} "*before it goes low*"
harness::fails "return after the end" {modulation::figures $path 1.8 $low_start 2e-6 915e6} "*before the carrier returns*"
harness::fails "no frequency" {modulation::figures $path 1.8 $low_start $back {}} "*not a positive number*"
set channel [open $path a]
puts $channel "1.0e-6 0.5 0.1 garbled"
close $channel
harness::fails "garbled line" {modulation::figures $path 1.8 $low_start $back 915e6} "*columns*"
file delete $path
harness::fails "missing file" {modulation::figures $path 1.8 $low_start $back 915e6} "*no such file*"

# ----------------------------------------------------------------------
# wakeup_post.tcl  figures of a whole-circuit wake-up run
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lockmeas.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
set hold_start 1.5e-6

# A carrier that starts after en, in seconds, is the wake-up's start.
set carrier_start [expr {[llength $argv] > 0 ? [lindex $argv 0] : 0.0}]
if {![string is double -strict $carrier_start] || $carrier_start < 0} {
    error "carrier start '$carrier_start' is not a time"
}

# columns: clk_out, carrier source, en, supply current, tank, window,
# cal_done
set waves [lockmeas::read_wrdata [file join $folder wakeup.txt] 7]
lassign [dict get $waves 0] times clock
lassign [dict get $waves 1] - carrier
lassign [dict get $waves 2] - enable
lassign [dict get $waves 3] - supply
lassign [dict get $waves 4] - tank
lassign [dict get $waves 5] - window
lassign [dict get $waves 6] - done

# A run with a second wake-up is judged from the last rise of en, and a
# late carrier from its start, with the hold window moved on by as much.
set enable_edges [lockmeas::crossings $times $enable [expr {$vdd / 2}] rise]
if {[llength $enable_edges] == 0} {
    error "en never rises"
}
set enable_time [lindex $enable_edges end]
set start_time [expr {max($enable_time, $carrier_start)}]
set hold_start [expr {$hold_start + $start_time - [lindex $enable_edges 0]}]
set clock_rise [lockmeas::crossings $times $clock [expr {$vdd / 2}] rise]
set clock_fall [lockmeas::crossings $times $clock [expr {$vdd / 2}] fall]
set carrier_rise [lockmeas::crossings $times $carrier 0.0 rise]

set result [lockmeas::figures $clock_rise $clock_fall $carrier_rise $start_time $hold_start]

# supply: mean over the hold window, energy from en to lock
set charge_hold 0.0
set charge_wake 0.0
set locked_at [dict get $result locked_at]
set previous_time [lindex $times 0]
set previous_current [expr {-[lindex $supply 0]}]
foreach time [lrange $times 1 end] value [lrange $supply 1 end] {
    set current [expr {-$value}]
    set area [expr {0.5 * ($current + $previous_current) * ($time - $previous_time)}]
    if {$previous_time >= $hold_start} {
        set charge_hold [expr {$charge_hold + $area}]
    }
    if {$locked_at ne "" && $previous_time >= $start_time && $time <= $locked_at} {
        set charge_wake [expr {$charge_wake + $area}]
    }
    set previous_time $time
    set previous_current $current
}
set hold_length [expr {[lindex $times end] - $hold_start}]

puts [format "lock_error_pct = %.6g" [dict get $result error_pct]]
puts [format "slips = %d" [dict get $result slips]]
puts [format "phase_drift_cycles = %.6g" [dict get $result drift]]
puts [format "duty_pct = %.6g" [dict get $result duty_pct]]
if {$locked_at eq ""} {
    puts "wakeup_ns = nan"
    puts "energy_nj = nan"
} else {
    puts [format "wakeup_ns = %.6g" [dict get $result wakeup_ns]]
    puts [format "energy_nj = %.6g" [expr {1e9 * $vdd * $charge_wake}]]
}
puts [format "active_ma = %.6g" [expr {1e3 * $charge_hold / $hold_length}]]

# cal_done from the wake-up's start, and its level at the end
set done_rises {}
foreach edge [lockmeas::crossings $times $done [expr {$vdd / 2}] rise] {
    if {$edge > $start_time} {
        lappend done_rises $edge
    }
}
if {[llength $done_rises] == 0} {
    puts "cal_done_ns = nan"
} else {
    puts [format "cal_done_ns = %.6g" [expr {1e9 * ([lindex $done_rises 0] - $start_time)}]]
}
puts "cal_done_end = [expr {[lindex $done end] > $vdd / 2}]"

# tank start-up beside the first window
set window_edges {}
foreach edge [lockmeas::crossings $times $window [expr {$vdd / 2}] rise] {
    if {$edge > $enable_time} {
        lappend window_edges $edge
    }
}
# A carrier too weak for the carrier slicer never clocks the logic, and
# no window opens.
if {[llength $window_edges] == 0} {
    puts "first_window_ns = nan"
    puts "tank_90pct_ns = nan"
} else {
    set window_open [lindex $window_edges 0]
    set tank_ready [lockmeas::settled $times $tank [expr {$window_open + 50e-9}] [expr {$window_open + 150e-9}] 0.9 $enable_time]
    puts [format "first_window_ns = %.6g" [expr {1e9 * ($window_open - $enable_time)}]]
    puts [format "tank_90pct_ns = %.6g" [expr {1e9 * ($tank_ready - $enable_time)}]]
}

# ----------------------------------------------------------------------
# wholerun.tcl  whole-circuit runs for the command benches
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] corerun.tcl]
source [file join [file dirname [info script]] lockmeas.tcl]

namespace eval wholerun {}

# The whole circuit in the testbench of benches/saulock_testbench.spice,
# with en rising at 20 ns, or driven by the lines of enable, and the
# carrier of fin and vin starting at start seconds, or the lines of
# carrier in place of the testbench's sine source between carrier and
# ground. The lines of body follow: analysis, saves and control.
proc wholerun::deck {title fin vin start body {enable {}} {carrier {}}} {
    if {[llength $enable] == 0} {
        set enable [list "ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})"]
    }
    set root $corerun::root
    set folder [corerun::setting SIGNOFF_DIR .]
    set netlist [corerun::setting SIGNOFF_NETLIST {}]
    set lines [list "* $title" \
        ".include \"[corerun::setting SIGNOFF_HEADER {}]\"" \
        ".include \"$netlist\""]

    # the core's schematic only where the sign-off netlist lacks the core
    set files {cells/saulock_bias.spice cells/saulock.spice benches/saulock_inductor.spice}
    if {![corerun::core_in $netlist]} {
        lappend files cells/saulock_core.spice
    }
    foreach file $files {
        lappend lines ".include \"$root/$file\""
    }
    if {[llength $carrier] == 0} {
        lappend lines ".include \"$root/benches/saulock_testbench.spice\""
    } else {
        lappend lines ".include \"[testbench $folder $carrier]\""
    }

    # after the testbench, whose defaults they replace
    lappend lines ".param fin=$fin vin=$vin carrier_start=$start" \
        [corerun::cosim_logic $folder] \
        {*}$enable
    return [join [concat $lines $body] \n]
}

# A copy of benches/saulock_testbench.spice in folder with the lines of
# carrier in place of its sine source, and its path.
proc wholerun::testbench {folder carrier} {
    set channel [open [file join $corerun::root benches saulock_testbench.spice] r]
    set text [read $channel]
    close $channel
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^vsrc\s+carrier\s+0\s} $line]} {
            incr found
            lappend lines {*}$carrier
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "benches/saulock_testbench.spice holds $found carrier sources, expected one"
    }
    set path [file join $folder saulock_testbench_carrier.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# A carrier of fin and vin from time 0 that stops at the first zero
# crossing at or after stop seconds, as testbench lines.
proc wholerun::stopping_carrier {fin vin stop} {
    set end [expr {ceil($stop * $fin) / $fin}]
    return [list [format "bsrc carrier 0 v=%.6g*sin(6.283185307179586*%.9g*time)*u(%.9e-time)" $vin $fin $end]]
}

# One wake-up through the hold window, which starts 1.5 us after en, or
# as much later as the carrier starts or the time from, and lasts 300 ns.
# enable and carrier replace the testbench's en drive and carrier (see
# deck). Prints the figures
# of scripts/wakeup_post.tcl, false_lock and the window table, and
# returns {final code, wakeup_ns}.
proc wholerun::wakeup {fin vin start {enable {}} {from 0.0} {carrier {}}} {
    set root $corerun::root
    set folder [corerun::setting SIGNOFF_DIR .]
    set vdd [corerun::setting SIGNOFF_VDD 1.8]
    set begin [expr {max($start, $from)}]
    set stop [format %.6e [expr {1.8e-6 + $begin}]]
    set nets [window_nets]
    set waves "v(clk_out) v(carrier) v(en) i(vdd) v(ind_p,ind_n) v(xdut.win) v(cal_done)"
    set body [list ".tran 10p $stop" ".option method=gear" \
        ".save v(clk_out) v(carrier) v(en) i(vdd) v(ind_p) v(ind_n) v(cal_done) $nets" \
        ".control" "run" \
        "wrdata wakeup.txt $waves" \
        "wrdata calibration.txt $nets" \
        "quit" ".endc" ".end"]
    set title "saulock wake-up at $fin Hz, $vin V, carrier from $start s"
    corerun::simulate whole [deck $title $fin $vin $start $body $enable $carrier]

    # lock, slips, duty, current, energy and cal_done
    set failed [catch {exec tclsh [file join $root scripts wakeup_post.tcl] $begin} output]
    puts $output
    if {$failed} {
        error "wakeup_post.tcl failed"
    }
    foreach name {wakeup_ns cal_done_ns cal_done_end} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> figure($name)]} {
            error "wakeup_post.tcl printed no $name"
        }
    }

    # cal_done high at the end without a clean lock in the hold window
    if {![regexp -line {^lock_error_pct = (\S+)$} $output -> error_pct] || ![regexp -line {^slips = (\d+)$} $output -> slips]} {
        error "wakeup_post.tcl printed no lock error or slips"
    }
    set clean [expr {$figure(wakeup_ns) ne "nan" && $slips == 0 && [string is double -strict $error_pct]
                     && $error_pct ne "nan" && abs($error_pct) <= 0.1}]
    puts "false_lock = [expr {$figure(cal_done_end) && !$clean}]"

    # the search and its code
    set code [report [file join $folder calibration.txt] $vdd 1]
    puts "final_code = $code"
    return [list $code $figure(wakeup_ns)]
}

# The nets that windows reads, in its order, for .save and wrdata.
proc wholerun::window_nets {} {
    return "v(xdut.osc_clk) v(xdut.win) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)"
}

# The code and the slicer edges counted in every window of the search,
# from a wrdata file of window_nets, and the code at the end of the file.
# Returns {final windows}, where windows holds {open close code edges}
# for each window, in seconds. The prescaler's window gate decides at
# the slicer's rising edge, so rising edges are counted. With open_end
# set, the last window may still be open at the end of the file, with
# close "" and its edges counted to the end.
proc wholerun::windows {path vdd {open_end 0}} {
    set waves [lockmeas::read_wrdata $path 7]
    lassign [dict get $waves 0] times clock
    lassign [dict get $waves 1] - window
    set half [expr {$vdd / 2}]
    set opens [lockmeas::crossings $times $window $half rise]
    set closes [lockmeas::crossings $times $window $half fall]
    set rises [lockmeas::crossings $times $clock $half rise]

    set levels {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend levels [lindex [dict get $waves [expr {6 - $bit}]] 1]
    }
    set code_at {{times levels half time} {
        set index [lsearch -sorted -real -bisect $times $time]
        set code 0
        foreach bit $levels {
            set code [expr {2 * $code + ([lindex $bit $index] > $half)}]
        }
        return $code
    }}

    set found {}
    set last [llength $opens]
    foreach open $opens close $closes {
        incr last -1
        if {$close eq "" && !($open_end && $last == 0)} {
            error "$path: a window opened at $open never closed"
        }
        set edges 0
        foreach rise $rises {
            if {$rise > $open && ($close eq "" || $rise <= $close)} {
                incr edges
            }
        }
        lappend found [list $open $close [apply $code_at $times $levels $half $open] $edges]
    }
    return [list [apply $code_at $times $levels $half [lindex $times end]] $found]
}

# Prints the windows of wholerun::windows, one line each, and returns the
# final code.
proc wholerun::report {path vdd {open_end 0}} {
    lassign [windows $path $vdd $open_end] final found
    foreach window $found {
        lassign $window open close code edges
        if {$close eq ""} {
            puts [format "window %.1f ns to the end: code %2d, %d slicer edges" [expr {1e9 * $open}] $code $edges]
        } else {
            puts [format "window %.1f to %.1f ns: code %2d, %d slicer edges" [expr {1e9 * $open}] [expr {1e9 * $close}] \
                $code $edges]
        }
    }
    return $final
}

# Free-running error at the calibrated code and, where asked, at the
# middle code before calibration, from core runs with injection off.
proc wholerun::free_running {code fin vin spread} {
    lassign [corerun::frequency $code $fin $vin] chosen
    puts [format "cal_free_mhz = %.6g" [expr {$chosen / 1e6}]]
    puts [format "cal_error_pct = %.4g" [expr {100.0 * ($chosen - $fin) / $fin}]]
    if {$spread} {
        lassign [corerun::frequency 16 $fin $vin] middle
        puts [format "spread_pct = %.4g" [expr {100.0 * ($middle - $fin) / $fin}]]
    }
}

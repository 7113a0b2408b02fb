# ----------------------------------------------------------------------
# wakeup.tcl  wake-up, calibration and lock of the whole circuit
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]

set fin [corerun::setting SIGNOFF_FIN 915e6]
set vin [corerun::setting SIGNOFF_VIN 0.15]
set vdd [corerun::setting SIGNOFF_VDD 1.8]
set start [corerun::setting SIGNOFF_CARRIER_START 0]
set folder [corerun::setting SIGNOFF_DIR .]
set root $corerun::root

# ----------------------------------------------------------------------
# Whole circuit from en through the hold window
# ----------------------------------------------------------------------

# The hold window starts 1.5 us after en, or as much later as the carrier
# starts, and lasts 300 ns.
set stop [format %.6e [expr {1.8e-6 + $start}]]
set half [expr {$vdd / 2}]
set nets [wholerun::window_nets]
set waves "v(clk_out) v(carrier) v(en) i(vdd) v(ind_p,ind_n) v(xdut.win)"
set body [list ".tran 10p $stop" ".option method=gear" \
    ".save v(clk_out) v(carrier) v(en) i(vdd) v(ind_p) v(ind_n) v(cal_done) $nets" \
    ".meas tran cal_done_time when v(cal_done)=$half rise=1" \
    ".control" "run" \
    "wrdata wakeup.txt $waves" \
    "wrdata calibration.txt $nets" \
    "quit" ".endc" ".end"]
set title "saulock wake-up at $fin Hz, $vin V, carrier from $start s"
set values [corerun::simulate whole [wholerun::deck $title $fin $vin $start $body]]

# lock, slips, duty, current and energy
set failed [catch {exec tclsh [file join $root scripts wakeup_post.tcl] $start} output]
puts $output
if {$failed} {
    error "wakeup_post.tcl failed"
}

# the search and its code
set done [corerun::value $values cal_done_time "whole-circuit run"]
puts [format "cal_done_ns = %.6g" [expr {1e9 * $done}]]
set code [wholerun::report [file join $folder calibration.txt] $vdd]
puts "final_code = $code"

# ----------------------------------------------------------------------
# Free-running error at the calibrated code and the middle code
# ----------------------------------------------------------------------

# The calibration rows judge the band edges only, but every wake-up
# prints its calibration error (one core run), so that a run at 915 MHz
# alone, as in make wakeup, measures each row that it is judged on. The
# spread at the middle code is printed at the band edges only.
wholerun::free_running $code $fin $vin [expr {$fin != 915e6}]

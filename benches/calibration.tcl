# ----------------------------------------------------------------------
# calibration.tcl  calibrated code and its free-running error
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]

set fin [corerun::setting SIGNOFF_FIN 915e6]
set vin [corerun::setting SIGNOFF_VIN 0.15]
set vdd [corerun::setting SIGNOFF_VDD 1.8]
set folder [corerun::setting SIGNOFF_DIR .]

# ----------------------------------------------------------------------
# Whole circuit to the end of calibration
# ----------------------------------------------------------------------

# The run stops where cal_done crosses half the supply. The last bit is
# kept one logic clock before cal_done rises, so the code is final there.
# A run in which cal_done never rises ends at 1.6 us and fails below.
set half [expr {$vdd / 2}]
set nets [wholerun::window_nets]
set body [list ".tran 10p 1.6u" ".option method=gear" ".save v(cal_done) $nets" \
    ".control" "stop when v(cal_done) > $half" "run" \
    "meas tran cal_done_time when v(cal_done)=$half rise=1" \
    "wrdata calibration.txt $nets" \
    "quit" ".endc" ".end"]
set values [corerun::simulate whole [wholerun::deck "saulock calibration at $fin Hz" $fin $vin 0 $body]]
set done [corerun::value $values cal_done_time "whole-circuit run"]
puts [format "cal_done_ns = %.6g" [expr {1e9 * $done}]]
set code [wholerun::report [file join $folder calibration.txt] $vdd]
puts "final_code = $code"

# ----------------------------------------------------------------------
# Free-running error at the chosen code
# ----------------------------------------------------------------------

# The mismatch samples run at 915 MHz, where no spread is asked for.
wholerun::free_running $code $fin $vin [expr {$fin != 915e6}]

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

# The run stops where inj_en crosses half the supply. The last bit is
# kept one logic clock before injection turns on, so the code is set
# there. The lock window that follows can only start a new search, and
# the wake-up runs judge it and cal_done. A run in which inj_en never
# rises ends at 1.6 us and fails below.
set half [expr {$vdd / 2}]
set nets [wholerun::window_nets]
set body [list ".tran 10p 1.6u" ".option method=gear" ".save v(xdut.inj_en) $nets" \
    ".control" "stop when v(xdut.inj_en) > $half" "run" \
    "meas tran inj_en_time when v(xdut.inj_en)=$half rise=1" \
    "wrdata calibration.txt $nets" \
    "quit" ".endc" ".end"]
set values [corerun::simulate whole [wholerun::deck "saulock calibration at $fin Hz" $fin $vin 0 $body]]
set injection [corerun::value $values inj_en_time "whole-circuit run"]
puts [format "inj_en_ns = %.6g" [expr {1e9 * $injection}]]
set code [wholerun::report [file join $folder calibration.txt] $vdd]
puts "final_code = $code"

# ----------------------------------------------------------------------
# Free-running error at the chosen code
# ----------------------------------------------------------------------

# The mismatch samples run at 915 MHz, where no spread is asked for.
wholerun::free_running $code $fin $vin [expr {$fin != 915e6}]

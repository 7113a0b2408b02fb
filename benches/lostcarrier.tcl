# ----------------------------------------------------------------------
# lostcarrier.tcl  carrier lost inside the search's third step
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]

set fin [corerun::setting SIGNOFF_FIN 915e6]
set vin [corerun::setting SIGNOFF_VIN 0.15]
set vdd [corerun::setting SIGNOFF_VDD 1.8]
set folder [corerun::setting SIGNOFF_DIR .]

# ----------------------------------------------------------------------
# Whole circuit, carrier stopped 560 ns after en
# ----------------------------------------------------------------------

# The third step's window runs from about 480 to 630 ns after en at
# every corner (windows of the wake-up runs), and en rises at 20 ns.
set stop 580e-9
set end 1.62e-6
set half [expr {$vdd / 2}]
set nets [wholerun::window_nets]
set body [list ".tran 10p $end" ".option method=gear" \
    ".save v(cal_done) v(xdut.inj_en) $nets" \
    ".meas tran cal_done_peak max v(cal_done) from=0 to=$end" \
    ".meas tran inj_en_peak max v(xdut.inj_en) from=0 to=$end" \
    ".control" "run" \
    "wrdata calibration.txt $nets" \
    "quit" ".endc" ".end"]
set carrier [wholerun::stopping_carrier $fin $vin $stop]
set values [corerun::simulate whole [wholerun::deck "saulock carrier lost at $stop s" $fin $vin 0 $body {} $carrier]]

puts [format "carrier_stop_ns = %.6g" [expr {1e9 * ceil($stop * $fin) / $fin}]]
wholerun::report [file join $folder calibration.txt] $vdd 1

# ----------------------------------------------------------------------
# cal_done and injection over the whole run
# ----------------------------------------------------------------------

foreach {name net} {cal_done_high cal_done_peak inj_en_high inj_en_peak} {
    puts "$name = [expr {[corerun::value $values $net "whole-circuit run"] > $half}]"
}

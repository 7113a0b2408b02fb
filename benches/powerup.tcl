# ----------------------------------------------------------------------
# powerup.tcl  wake-up with en tied high through the supply ramp
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]

set fin  [corerun::setting SIGNOFF_FIN 915e6]
set vin  [corerun::setting SIGNOFF_VIN 0.15]
set vdd  [corerun::setting SIGNOFF_VDD 1.8]
set ramp [corerun::setting SIGNOFF_RAMP 10e-9]

# ----------------------------------------------------------------------
# Supply from 0 V with en fed from it
# ----------------------------------------------------------------------

# The wake-up is judged from the moment the ramp passes 1.62 V, which at
# the slow corner is its end.
set from [expr {$ramp * min(1.0, 1.62 / $vdd)}]
puts [format "supply_ready_ns = %.6g" [expr {1e9 * $from}]]
set enable [list ".param supply_start=0 supply_ramp=$ramp" "ven en_drive vdd 0"]
wholerun::wakeup $fin $vin 0 $enable $from

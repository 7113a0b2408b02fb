# ----------------------------------------------------------------------
# wakeup.tcl  wake-up, calibration and lock of the whole circuit
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]

set fin [corerun::setting SIGNOFF_FIN 915e6]
set vin [corerun::setting SIGNOFF_VIN 0.15]
set start [corerun::setting SIGNOFF_CARRIER_START 0]

# ----------------------------------------------------------------------
# Whole circuit from en through the hold window
# ----------------------------------------------------------------------

lassign [wholerun::wakeup $fin $vin $start] code

# ----------------------------------------------------------------------
# Free-running error at the calibrated code and the middle code
# ----------------------------------------------------------------------

# The calibration rows judge the band edges only, but every wake-up
# prints its calibration error (one core run), so that a run at 915 MHz
# alone, as in make wakeup, measures each row that it is judged on. The
# spread at the middle code is printed at the band edges only.
wholerun::free_running $code $fin $vin [expr {$fin != 915e6}]

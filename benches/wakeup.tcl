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
# prints its calibration error (one core run), because make wakeup runs
# this command at 915 MHz alone and signoff sim judges the band-edge row
# there too (design notes 5.23). The spread at the middle code is printed
# at the band edges only; the mismatch row has runs of its own in
# calibration.tcl.
wholerun::free_running $code $fin $vin [expr {$fin != 915e6}]

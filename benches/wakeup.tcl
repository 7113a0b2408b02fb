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

# Only the band-edge rows read these, so a run at 915 MHz skips its core
# run. The mismatch row has runs of its own in calibration.tcl.
if {$fin != 915e6} {
    wholerun::free_running $code $fin $vin 1
}

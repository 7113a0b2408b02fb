# ----------------------------------------------------------------------
# noise_post.tcl  fails a noise run without a true operating point
# ----------------------------------------------------------------------

# ngspice falls back to a transient when the operating point does not
# converge, and a noise analysis about such a point is not trusted.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set channel [open [file join $folder run.log] r]
set log [read $channel]
close $channel
if {[string first "Transient op started" $log] >= 0} {
    puts "error: the operating point converged only through a transient"
    exit 1
}
puts "noise_op_checked = 1"

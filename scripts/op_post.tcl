# ----------------------------------------------------------------------
# op_post.tcl  fails a run without a true operating point
# ----------------------------------------------------------------------
#
#   tclsh scripts/op_post.tcl NAME    prints NAME_op_checked = 1

# ngspice falls back to a transient when the operating point does not
# converge, and a small-signal analysis about such a point is not trusted.
if {[llength $argv] != 1} {
    puts "error: usage: tclsh scripts/op_post.tcl NAME"
    exit 1
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set channel [open [file join $folder run.log] r]
set log [read $channel]
close $channel
if {[string first "Transient op started" $log] >= 0} {
    puts "error: the operating point converged only through a transient"
    exit 1
}
puts "[lindex $argv 0]_op_checked = 1"

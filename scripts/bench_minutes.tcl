# ----------------------------------------------------------------------
# bench_minutes.tcl  minutes of each testbench in a sign-off run
# ----------------------------------------------------------------------

# Each run of a bench has its own folder under spec/BENCH/, and each runs
# ngspice on one thread with no more runs than cores at once, so a run's
# wall time is its CPU time. A run starts when its first command file is
# written and ends with the last file that it writes.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/bench_minutes.tcl SPEC_FOLDER"
    exit 2
}
set spec [lindex $argv 0]
set benches [lsort [glob -nocomplain -types d -directory $spec *]]
if {[llength $benches] == 0} {
    puts stderr "bench_minutes: no testbench folders in $spec"
    exit 1
}

proc run_minutes {folder} {
    set commands [glob -nocomplain -directory $folder *.cmd]
    if {[llength $commands] == 0} {
        error "$folder holds no command file"
    }
    set start [tcl::mathfunc::min {*}[lmap path $commands {file mtime $path}]]
    set end [tcl::mathfunc::max {*}[lmap path [glob -directory $folder *] {file mtime $path}]]
    return [expr {($end - $start) / 60.0}]
}

puts [format "%-12s %5s %9s %9s" testbench runs minutes longest]
set total 0.0
foreach bench $benches {
    set minutes [lmap run [glob -nocomplain -types d -directory $bench *] {run_minutes $run}]
    if {[llength $minutes] == 0} {
        puts stderr "bench_minutes: $bench holds no runs"
        exit 1
    }
    set sum [tcl::mathop::+ {*}$minutes]
    set total [expr {$total + $sum}]
    puts [format "%-12s %5d %9.1f %9.1f" [file tail $bench] [llength $minutes] $sum [tcl::mathfunc::max {*}$minutes]]
}
puts [format "%-12s %5s %9.1f" total "" $total]

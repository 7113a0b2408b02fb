# ----------------------------------------------------------------------
# test_wholerun.tcl  search windows read from generated waveforms
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts wholerun.tcl]

set vdd 1.8
set step 0.1e-9

# A wrdata file of window_nets: a 1 GHz slicer clock, windows given as
# {open close code} in ns, each code set 5 ns before its window opens, as
# the logic sets it clocks ahead, and final set 5 ns after the last.
proc write_windows {path windows final} {
    global vdd step
    set stop [expr {[lindex $windows end 1] * 1e-9 + 20e-9}]
    set channel [open $path w]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set clock [expr {fmod($time * 1e9, 1.0) < 0.5 ? $vdd : 0.0}]
        set window 0.0
        set code 0
        foreach entry $windows {
            lassign $entry open close level
            if {$time >= $open * 1e-9 - 5e-9} {
                set code $level
            }
            if {$time >= $open * 1e-9 && $time < $close * 1e-9} {
                set window $vdd
            }
        }
        if {$time > [lindex $windows end 1] * 1e-9 + 5e-9} {
            set code $final
        }
        set words [list $clock $window]
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend words [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        }
        puts $channel [join [lmap word $words {format "%.6e %g" $time $word}]]
    }
    close $channel
}

set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_wholerun_[pid].txt]

# known answer: windows of 30.5 and 60.5 ns hold 30 and 60 rising edges,
# and 31 and 61 falling ones
write_windows $path {{20.25 50.75 16} {70.25 130.75 8}} 12
lassign [wholerun::windows $path $vdd] final found
harness::equal "final code" $final 12
harness::equal "window count" [llength $found] 2
harness::equal "first window code" [lindex $found 0 2] 16
harness::equal "first window edges" [lindex $found 0 3] 30
harness::equal "second window code" [lindex $found 1 2] 8
harness::equal "second window edges" [lindex $found 1 3] 60
harness::near "second window opens" [lindex $found 1 0] 70.25e-9 0.1e-9

# the same windows in the other order
write_windows $path {{20.25 80.75 8} {100.25 130.75 16}} 3
lassign [wholerun::windows $path $vdd] final found
harness::equal "final code, longer window first" $final 3
harness::equal "edges, longer window first" [lmap window $found {lindex $window 3}] {60 30}
harness::equal "codes, longer window first" [lmap window $found {lindex $window 2}] {8 16}

# a window that never closes, a garbled line and a missing file fail
write_windows $path {{20.25 50.25 16}} 16
set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set channel [open $path w]
puts $channel [join [lrange $lines 0 400] \n]
close $channel
harness::fails "window never closes" {wholerun::windows $path $vdd} "*never closed*"

# the same window read with an open end: 40.0 - 20.25 ns of the 1 GHz clock
lassign [wholerun::windows $path $vdd 1] final found
harness::equal "open window kept" [llength $found] 1
harness::equal "open window close" [lindex $found 0 1] ""
harness::equal "open window edges to the end" [lindex $found 0 3] 20
set channel [open $path a]
puts $channel "1.0e-9 0.5 garbled"
close $channel
harness::fails "garbled line" {wholerun::windows $path $vdd} "*columns*"
file delete $path
harness::fails "missing file" {wholerun::windows $path $vdd} "*no such file*"

# a stopping carrier ends on a whole cycle at or after the time asked
set line [lindex [wholerun::stopping_carrier 1e9 0.15 100.2e-9] 0]
harness::true "carrier stop rounded up to a whole cycle" [regexp {u\(1\.01000+e-07-time\)} $line] $line
harness::true "carrier amplitude and frequency" [regexp {v=0\.15\*sin\(6\.28318\d*\*1e\+09\*time\)} $line] $line
set line [lindex [wholerun::stopping_carrier 1e9 0.15 100e-9] 0]
harness::true "carrier stop already on a cycle" [regexp {u\(1\.00000+e-07-time\)} $line] $line

# the testbench copy holds the new carrier in place of the sine source
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_wholerun_bench_[pid]]
file mkdir $folder
set copy [wholerun::testbench $folder {"bsrc carrier 0 v=0"}]
set channel [open $copy r]
set text [read $channel]
close $channel
harness::true "carrier source replaced" [expr {[string first "bsrc carrier 0 v=0" $text] >= 0 && ![regexp -line {^vsrc carrier} $text]}] $copy
harness::true "rest of the testbench kept" [regexp -line {^rsrc carrier rf_in 300$} $text] $copy
file delete -force $folder

# ----------------------------------------------------------------------
# test_datasheet.tcl  reading of runs for the datasheet curves
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts datasheet_data.tcl]

# ladder deck as corerun::edge writes it
proc ladder_deck {centre start step maximum} {
    set pi [expr {acos(-1)}]
    lassign {300e-9 100e-9 110e-9} lock ramp dwell
    set steps [expr {int(round(($maximum - $start) / $step)) + 1}]
    set stop [expr {$lock + $ramp + $steps * $dwell}]
    set points [list 0 0]
    set phase 0.0
    for {set index 1} {$index <= int(round($stop / 1e-9)) + 5} {incr index} {
        set middle [expr {($index - 0.5) * 1e-9}]
        if {$middle <= $lock} {
            set offset 0.0
        } elseif {$middle <= $lock + $ramp} {
            set offset [expr {$start * ($middle - $lock) / $ramp}]
        } else {
            set offset [expr {$start + $step * floor(($middle - $lock - $ramp) / $dwell)}]
        }
        set phase [expr {$phase + 2 * $pi * $centre * (1 + $offset / 100.0) * 1e-9}]
        lappend points [format %.6e [expr {$index * 1e-9}]] [format %.12g $phase]
    }
    return [join [list \
        "* saulock core run, code 13, injection 1, $centre Hz" \
        "vphase phase 0 pwl($points)" \
        "bcarrier carrier 0 v=0.1*sin(v(phase))" \
        ".tran 10p [format %.6e $stop]" \
        ".end"] \n]
}

# ladder runs, from 4.5% to 5.5% in steps of 0.25%, which end at 950 ns
set deck [ladder_deck 915.2e6 4.5 0.25 5.5]
set run [datasheet::ladder_run $deck "stop_time = 6.3E-07" deck]
harness::equal "ladder edge" [dict get $run bound] edge
harness::near "ladder step held" [dict get $run held_pct] 4.75 1e-6
harness::near "ladder step lost" [dict get $run lost_pct] 5.0 1e-6
harness::equal "ladder code" [dict get $run code] 13
harness::near "ladder peak" [dict get $run peak_mv] 100 1e-9

set run [datasheet::ladder_run $deck "stop_time = 4.07E-07" deck]
harness::equal "ladder lost at its first step" [dict get $run bound] ceiling
harness::near "first step lost" [dict get $run lost_pct] 4.5 1e-6
harness::equal "no step held" [dict get $run held_pct] ""

harness::equal "ladder held every step" [dict get [datasheet::ladder_run $deck "stop_time = 9.5E-07" deck] bound] floor
harness::near "last step held" [dict get [datasheet::ladder_run $deck "stop_time = 9.5E-07" deck] held_pct] 5.5 1e-6
harness::equal "ladder lost in the ramp" [dict get [datasheet::ladder_run $deck "stop_time = 3.9E-07" deck] bound] lost

harness::fails "no stop time" {datasheet::ladder_run $deck "stop_time = nan" deck} "*stop_time*"
harness::fails "no phase source" {datasheet::ladder_run [string map {vphase vother} $deck] "stop_time = 6E-07" deck} "*no phase source*"

# channel lines of both number formats, and a failed channel
set lines {}
for {set index 0} {$index < 53} {incr index} {
    set channel [format %.1f [expr {902.0 + 0.5 * $index}]]
    set error [lindex {0.17 -0.293 0.005} [expr {$index % 3}]]
    lappend lines "channel $channel MHz: code 13, $error%, cal_done at 992.8962 ns"
}
lset lines 4 "channel 904.0 MHz: code 3, 4.1%, cal_done at 990.0 ns, FAIL: error outside 2.5%"
set text "[join $lines \n]\nchannels_failed = 1\n"
set rows [datasheet::channels $text log]
harness::equal "channel count" [llength $rows] 53
harness::equal "channel failed" [lindex $rows 4 3] failed
harness::near "channel error" [lindex $rows 1 2] -0.293 1e-9
harness::fails "failure count" {datasheet::channels [string map {"channels_failed = 1" "channels_failed = 0"} $text] log} \
    "*1 channel lines say FAIL*"
harness::fails "channel missing" {datasheet::channels [join [lrange [split $text \n] 1 end] \n] log} "*52 channel lines*"
harness::fails "channel with no error" {datasheet::channels [string map {"4.1%" "nan%"} $text] log} "*not a number*"

# lock edge lines of the lockrange testbench
set head "lock edge code 14, low side, carrier stepped outward by 0.25% from 4.5%:"
set tail ", least |I| + |Q| while locked 0.847"
harness::equal "lockrange edge" [datasheet::lockrange_edge "$head held at 7%, slipped at 7.25%$tail\nlock_edge_low_pct = 7" low log] \
    {14 7 edge}
harness::equal "lockrange first step lost" \
    [lindex [datasheet::lockrange_edge "$head held at 4.25%, slipped at 4.5%$tail\nlock_edge_low_pct = 4.25" low log] 2] ceiling
harness::equal "lockrange every step held" \
    [lindex [datasheet::lockrange_edge "$head held every step to 15%$tail\nlock_edge_low_pct = 15" low log] 2] floor
harness::fails "lockrange lost before the ladder" \
    {datasheet::lockrange_edge "$head lost before 4.5%$tail\nlock_edge_low_pct = 0" low log} "*found no edge*"
harness::fails "lockrange value differs" \
    {datasheet::lockrange_edge "$head held at 7%, slipped at 7.25%$tail\nlock_edge_low_pct = 6" low log} "*gives 7%*"
harness::fails "lockrange other side" \
    {datasheet::lockrange_edge "$head held at 7%, slipped at 7.25%$tail\nlock_edge_high_pct = 7" high log} "*one lock edge line*"

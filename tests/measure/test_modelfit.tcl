# ----------------------------------------------------------------------
# test_modelfit.tcl  code table fit, parameter files, channel judgement
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts modelfit.tcl]

# A bank of binary units on a tank of 1/f^2 = 0.9 + 0.012 code (f in GHz)
# with bit 3 one unit heavy and a bow of 0.01 (code/31)^2, sampled at the
# seven codes of the bench.
proc bank_hz {code} {
    set inverse [expr {0.9 + 0.012 * $code + (($code >> 3) & 1 ? 0.012 : 0.0) + 0.01 * ($code / 31.0) ** 2}]
    return [expr {1e9 / sqrt($inverse)}]
}
set measured [dict create]
foreach code {0 1 2 4 8 16 31} {
    dict set measured $code [bank_hz $code]
}
set table [modelfit::table $measured]
harness::equal "table size" [llength $table] 32
foreach code {0 13 22 31} {
    harness::near "fitted code $code" [lindex $table $code] [bank_hz $code] 1.0
}

# the same codes in the other order
set reversed [dict create]
foreach code [lreverse [dict keys $measured]] {
    dict set reversed $code [dict get $measured $code]
}
harness::near "fit, codes reversed" [lindex [modelfit::table $reversed] 13] [bank_hz 13] 1.0

# a factor of 2 in one code moves the fit there
dict set measured 16 [expr {2 * [bank_hz 16]}]
harness::true "fit follows a wrong code" \
    {abs([lindex [modelfit::table $measured] 16] - [bank_hz 16]) > 1e8} "code 16 doubled"

harness::fails "bit 4 never set" {modelfit::table [dict create 0 1e9 1 1e9 2 1e9 4 1e9 8 1e9 3 1e9 5 1e9]} "*do not fix every bit*"
harness::fails "too few codes" {modelfit::table [dict create 0 1e9 1 1e9]} "*equations for*"
harness::fails "code outside the bank" {modelfit::table [dict create 32 1e9]} "*not a code*"
harness::fails "no frequency" {modelfit::table [dict create 0 fast]} "*not a frequency*"

# nearest code, in both orders of a tie-free table
harness::equal "nearest code" [modelfit::nearest {1000e6 950e6 900e6} 940e6] 1
harness::equal "nearest code, rising table" [modelfit::nearest {900e6 950e6 1000e6} 990e6] 2

# a parameter file written and read back, and broken ones
set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_modelfit_[pid].txt]
set terms [dict create lock_pct 6.25 lock_mv 150 start_ns 45.5 leak_mv 7.3 onset_mv 0.9 threshold_mv 1.2 slicer_ns 18]
modelfit::write $path {"heading"} tt $table $terms
lassign [modelfit::read $path] corner back read_terms
harness::equal "corner read back" $corner tt
harness::near "code 31 read back" [lindex $back 31] [lindex $table 31] 1e3
harness::near "start read back" [dict get $read_terms start_ns] 45.5 1e-9
harness::near "onset read back" [dict get $read_terms onset_mv] 0.9 1e-9

set channel [open $path a]
puts $channel "lock_range 3"
close $channel
harness::fails "unknown line" {modelfit::read $path} "*not a line of a parameter file*"
modelfit::write $path {"heading"} tt [lrange $table 0 30] $terms
harness::fails "table one code short" {modelfit::read $path} "*no frequency for code 31*"
harness::fails "term missing" {modelfit::write $path {} tt $table [dict remove $terms leak_mv]} "*no value for leak_mv*"
file delete $path

# channel judgement
set locked [dict create locked_at 1.0e-6 slips 0]
set table {1000e6 990e6}
harness::equal "channel locked inside the limit" [lindex [modelfit::channel $table 1 1000e6 $locked 2.5] 0] 1
harness::near "channel error sign" [lindex [modelfit::channel $table 1 1000e6 $locked 2.5] 1] -1.0 1e-9
harness::equal "channel outside the limit" [lindex [modelfit::channel $table 0 970e6 $locked 2.5] 0] 0
harness::equal "channel with a slip" [lindex [modelfit::channel $table 1 1000e6 [dict create locked_at 1e-6 slips 1] 2.5] 0] 0
harness::equal "channel never locked" [lindex [modelfit::channel $table 1 1000e6 [dict create locked_at "" slips 0] 2.5] 0] 0
harness::equal "channel with no hold window" [lindex [modelfit::channel $table 1 1000e6 "" 2.5] 0] 0
harness::equal "channel with no code" [lindex [modelfit::channel $table "" 1000e6 $locked 2.5] 0] 0

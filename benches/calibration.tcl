# ----------------------------------------------------------------------
# calibration.tcl  calibrated code and its free-running error
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts corerun.tcl]
source [file join [file dirname [info script]] .. scripts lockmeas.tcl]

set fin [corerun::setting SIGNOFF_FIN 915e6]
set vin [corerun::setting SIGNOFF_VIN 0.15]
set vdd [corerun::setting SIGNOFF_VDD 1.8]
set root $corerun::root
set folder [corerun::setting SIGNOFF_DIR .]

# ----------------------------------------------------------------------
# Whole circuit to the end of calibration
# ----------------------------------------------------------------------

set lines [list "* saulock calibration at $fin Hz" \
    ".include \"[corerun::setting SIGNOFF_HEADER {}]\"" \
    ".include \"[corerun::setting SIGNOFF_NETLIST {}]\"" \
    ".param fin=$fin vin=$vin"]
# The core's schematic only where the sign-off netlist lacks the core.
set files {cells/saulock_bias.spice cells/saulock.spice benches/saulock_inductor.spice benches/saulock_testbench.spice}
if {![corerun::core_in [corerun::setting SIGNOFF_NETLIST {}]]} {
    lappend files cells/saulock_core.spice
}
foreach file $files {
    lappend lines ".include \"$root/$file\""
}
# The run stops where cal_done crosses half the supply. The last bit is
# kept one logic clock before cal_done rises, so the code is final there.
# A run in which cal_done never rises ends at 1.6 us and fails below.
set half [expr {$vdd / 2}]
lappend lines [corerun::cosim_logic $folder] \
    "ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})" \
    ".tran 10p 1.6u" \
    ".option method=gear" \
    ".save v(xdut.osc_clk) v(xdut.win) v(cal_done) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)" \
    ".control" "stop when v(cal_done) > $half" "run" \
    "meas tran cal_done_time when v(cal_done)=$half rise=1" \
    "wrdata calibration.txt v(xdut.osc_clk) v(xdut.win) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)" \
    "quit" \
    ".endc" ".end"
set values [corerun::simulate whole [join $lines \n]]
set done [corerun::value $values cal_done_time "whole-circuit run"]
puts [format "cal_done_ns = %.6g" [expr {1e9 * $done}]]

# code after each window, and the slicer edges counted inside it. The
# prescaler's window gate decides at the slicer's rising edge, so rising
# edges are counted here.
set waves [lockmeas::read_wrdata [file join $folder calibration.txt] 7]
lassign [dict get $waves 0] times clock
lassign [dict get $waves 1] - window
set opens [lockmeas::crossings $times $window [expr {$vdd / 2}] rise]
set closes [lockmeas::crossings $times $window [expr {$vdd / 2}] fall]
set rises [lockmeas::crossings $times $clock [expr {$vdd / 2}] rise]
proc code_at {time} {
    global waves times vdd
    set index [lsearch -sorted -real -bisect $times $time]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lassign [dict get $waves [expr {6 - $bit}]] - levels
        set code [expr {2 * $code + ([lindex $levels $index] > $vdd / 2)}]
    }
    return $code
}
foreach open $opens close $closes {
    if {$close eq ""} {
        error "a window opened at $open never closed"
    }
    set edges 0
    foreach rise $rises {
        if {$rise > $open && $rise <= $close} {
            incr edges
        }
    }
    puts [format "window %.1f to %.1f ns: code %2d, %d slicer edges" [expr {1e9 * $open}] [expr {1e9 * $close}] \
        [code_at $open] $edges]
}
set code [code_at [lindex $times end]]
puts "final_code = $code"

# ----------------------------------------------------------------------
# Free-running error at the chosen code and at the middle code
# ----------------------------------------------------------------------

lassign [corerun::frequency $code $fin $vin] chosen
puts [format "cal_free_mhz = %.6g" [expr {$chosen / 1e6}]]
puts [format "cal_error_pct = %.4g" [expr {100.0 * ($chosen - $fin) / $fin}]]
# The spread row asks for the band edges only, so the mismatch runs at
# 915 MHz leave the middle code out.
if {$fin != 915e6} {
    lassign [corerun::frequency 16 $fin $vin] middle
    puts [format "spread_pct = %.4g" [expr {100.0 * ($middle - $fin) / $fin}]]
}

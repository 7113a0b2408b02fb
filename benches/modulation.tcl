# ----------------------------------------------------------------------
# modulation.tcl  lock through reader modulation and a channel hop
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]

set fin [corerun::setting SIGNOFF_FIN 915e6]
set vin [corerun::setting SIGNOFF_VIN 0.15]
set vdd [corerun::setting SIGNOFF_VDD 1.8]

# ----------------------------------------------------------------------
# Carrier
# ----------------------------------------------------------------------

# depth is the share of the carrier removed for low_time seconds, and hop
# the channel that it returns on. The settings are numbers because
# signoff passes each one to the decks as a .param too.
set depth [corerun::setting SIGNOFF_DEPTH 1.0]
set length [corerun::setting SIGNOFF_LOW_TIME 2e-6]
set fback [corerun::setting SIGNOFF_HOP $fin]
foreach {name value} [list depth $depth low_time $length hop $fback fin $fin] {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name '$value' is not a positive number"
    }
}
if {$depth > 1} {
    error "depth $depth is above 1"
}

# en rises at 20 ns. The carrier goes low 1.4 us later, after cal_done
# at every corner, and returns low_time after that, both at rising zero
# crossings, so the source never jumps.
set low_start [expr {ceil((20e-9 + 1.4e-6) * $fin) / $fin}]
set back [expr {$low_start + round($length * $fin) / $fin}]
set stop [expr {$back + 500e-9}]

# The second sine starts at phase zero at back, which on one channel
# continues the first.
set two_pi 6.283185307179586
set carrier [list [format "bsrc carrier 0 v=%.6g*sin(%s*%.9g*time)*(u(%.12e-time)+%.6g*u(time-%.12e)*u(%.12e-time))+%.6g*sin(%s*%.9g*(time-%.12e))*u(time-%.12e)" \
    $vin $two_pi $fin $low_start [expr {1.0 - $depth}] $low_start $back \
    $vin $two_pi $fback $back $back]]

# ----------------------------------------------------------------------
# Whole circuit from en through 500 ns after the return
# ----------------------------------------------------------------------

set end [format %.6e $stop]
set code_measures {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend code_measures [format ".meas tran code$bit find v(xdut.code$bit) at=%.6e" [expr {$stop - 1e-9}]]
}
set body [list ".tran 10p $end" ".option method=gear" \
    ".save v(clk_out) v(carrier) v(en) v(cal_done) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)" \
    {*}$code_measures \
    ".control" "run" \
    "wrdata modulation.txt v(clk_out) v(carrier) v(en) v(cal_done)" \
    "quit" ".endc" ".end"]
set title "saulock carrier low by $depth for $length s at $fin Hz, back at $fback Hz"
set values [corerun::simulate whole [wholerun::deck $title $fin $vin 0 $body {} $carrier]]

set code 0
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set level [corerun::value $values code$bit "whole-circuit run"]
    set code [expr {2 * $code + ($level > $vdd / 2)}]
}
puts "final_code = $code"

# ----------------------------------------------------------------------
# Clock through the event
# ----------------------------------------------------------------------

set post [file join $corerun::root scripts modulation_post.tcl]
set failed [catch {exec tclsh $post [format %.12e $low_start] [format %.12e $back] $fin} output]
puts $output
if {$failed} {
    error "modulation_post.tcl failed"
}

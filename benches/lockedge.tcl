# ----------------------------------------------------------------------
# lockedge.tcl  edge of the holding range at the code for 915 MHz
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts corerun.tcl]

set vin [corerun::setting SIGNOFF_VIN 0.15]

# The core locks at the centre of the code for 915 MHz, and the carrier
# then steps outward by 0.25% every 110 ns from 4.5% until the core
# slips (corerun::edge). The figure is the last step held. This runs
# apart from lockrange.tcl so that its two runs a corner go in parallel
# with the stepped runs of the 3% row.
lassign [corerun::codes {915e6} $vin] target code
lassign [corerun::frequency $code $target $vin] centre
puts [format "centre_915_mhz = %.6g" [expr {$centre / 1e6}]]
foreach {side sign} {low -1 high 1} {
    lassign [corerun::edge $code $centre $sign $vin] edge size
    set words "lockedge code $code, $side side, carrier stepped outward by 0.25% from 4.5%:"
    if {$edge >= 15.0} {
        append words " held every step to 15%"
    } elseif {$edge == 0.0} {
        append words " lost before 4.5%"
    } else {
        append words " held at [format %.4g $edge]%, slipped at [format %.4g [expr {$edge + 0.25}]]%"
    }
    puts "$words, least |I| + |Q| while locked [format %.3g $size]"
    puts [format "lock_edge_%s_pct = %.4g" $side $edge]
}

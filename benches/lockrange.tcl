# ----------------------------------------------------------------------
# lockrange.tcl  lock range of the core with the code frozen
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts corerun.tcl]

set vin [corerun::setting SIGNOFF_VIN 0.15]
set tolerance 1e-4

# The carrier steps outward from 3% in steps of 0.75%, and the figure is
# the last step held before the first one lost. Only when 3% is lost does
# a second run step up from 0.75%. At the code for 915 MHz the same run
# steps on by 0.25% to find the edge of the holding range itself.
set steps {3.0 3.75 4.5 5.25}
set below {0.75 1.5 2.25}

# The offsets held before the first one lost, and that one.
proc held {offsets locked} {
    set inside {}
    set lost ""
    foreach offset $offsets flag $locked {
        if {!$flag} {
            set lost $offset
            break
        }
        lappend inside $offset
    }
    return [list $inside $lost]
}

foreach {target code} [corerun::codes {902e6 915e6 928e6} $vin] {
    lassign [corerun::frequency $code $target $vin] centre
    puts [format "centre_%d_mhz = %.6g" [expr {round($target / 1e6)}] [expr {$centre / 1e6}]]

    foreach {side sign} {low -1 high 1} {
        if {$target == 915e6} {
            lassign [corerun::ladder $code $centre $sign $steps $vin $tolerance] flags edge($side) slipped($side) size($side)
        } else {
            set flags [corerun::holding $code $centre $sign $steps $vin $tolerance]
        }
        lassign [held $steps $flags] inside lost
        if {[llength $inside] == 0} {
            set first $lost
            lassign [held $below [corerun::holding $code $centre $sign $below $vin $tolerance]] inside lost
            if {$lost eq ""} {
                set lost $first
            }
        }
        set words "lockrange code $code centre [format %.4g [expr {$centre / 1e6}]] MHz, $side side:"
        if {[llength $inside] > 0} {
            append words " locked at [join $inside {, }]%"
        }
        if {$lost ne ""} {
            append words " not locked at $lost%"
        }
        puts $words
        puts [format "lock_%s_pct = %.4g" $side [expr {[llength $inside] ? [lindex $inside end] : 0.0}]]
    }

    # edge of the holding range
    if {$target != 915e6} {
        continue
    }
    set from [lindex $steps end]
    foreach side {low high} {
        set words "lock edge code $code, $side side, carrier stepped outward by 0.25% from $from%:"
        if {$edge($side) >= 15.0} {
            append words " held every step to 15%"
        } elseif {$edge($side) == 0.0} {
            append words " held no step"
        } else {
            append words " held at [format %.4g $edge($side)]%, slipped at [format %.4g $slipped($side)]%"
        }
        puts "$words, least |I| + |Q| while locked [format %.3g $size($side)]"
        puts [format "lock_edge_%s_pct = %.4g" $side $edge($side)]
    }
}

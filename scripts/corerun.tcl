# ----------------------------------------------------------------------
# corerun.tcl  short oscillator-core runs for the command benches
# ----------------------------------------------------------------------

namespace eval corerun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0
}

proc corerun::setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

# Runs one deck in the bench folder and returns {name value} of every
# "name = number" line. A failed run or an error line is an error.
proc corerun::simulate {name text} {
    set folder [setting SIGNOFF_DIR .]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|error:)} $line] || [regexp {Timestep too small|simulation\(s\) aborted} $line]} {
            error "$log: $line"
        }
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

# The value of a measure, which must be there.
proc corerun::value {values name where} {
    if {![dict exists $values $name]} {
        error "$where: the measure $name failed"
    }
    return [dict get $values $name]
}

# ----------------------------------------------------------------------
# Core deck
# ----------------------------------------------------------------------

# The core set-up of benches/saulock_core_setup.spice, with the code and
# inj_en held. The carrier is a sine of peak vin, or the SPICE lines given,
# which drive the node carrier.
proc corerun::deck {code injection fin vin stop {carrier ""}} {
    variable root
    set header [setting SIGNOFF_HEADER ""]
    set netlist [setting SIGNOFF_NETLIST ""]
    if {$carrier eq ""} {
        set carrier [list "vsrc carrier 0 sin(0 $vin $fin)"]
    }
    set drives {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend drives [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    lappend drives [expr {$injection ? "vdd" : "0"}]
    set lines [list "* saulock core run, code $code, injection $injection, $fin Hz" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/cells/saulock_bias.spice\"" \
        ".include \"$root/cells/saulock_core.spice\"" \
        ".include \"$root/benches/saulock_inductor.spice\"" \
        ".include \"$root/benches/saulock_core_setup.spice\"" \
        "vdd vdd 0 {vdd}" \
        {*}$carrier \
        "xsetup vdd carrier [join $drives] saulock_core_setup" \
        ".tran 10p $stop" \
        ".option method=gear"]
    return [join $lines \n]
}

# Mean free-running oscillator and carrier frequencies over 100 cycles
# late in a run, from the slicer output's and the carrier's rising edges.
# A free-running tank settles in 150 ns.
proc corerun::frequency {code fin vin} {
    variable count
    lassign {300n 150n 100} stop from cycles
    set last [expr {$cycles + 1}]
    set text [deck $code 0 $fin $vin $stop]
    append text \n [join [list \
        ".meas tran osc_first when v(xsetup.osc_clk)=\{vdd/2\} rise=1 td=$from" \
        ".meas tran osc_last when v(xsetup.osc_clk)=\{vdd/2\} rise=$last td=$from" \
        ".meas tran carrier_first when v(carrier)=0 rise=1 td=$from" \
        ".meas tran carrier_last when v(carrier)=0 rise=$last td=$from" \
        ".end"] \n]
    set values [simulate run[incr count] $text]
    set where "core run $count (code $code, free-running, $fin Hz)"
    set oscillator [expr {$cycles / ([value $values osc_last $where] - [value $values osc_first $where])}]
    set carrier [expr {$cycles / ([value $values carrier_last $where] - [value $values carrier_first $where])}]
    return [list $oscillator $carrier]
}

# Lock at each offset of a carrier stepped outward from the centre in one
# run, injection on from the start. offsets are in % of centre, signed by
# sign, and a 1 is returned for each offset where the oscillator's mean
# frequency is within tolerance of the carrier's. The first step starts
# from a free-running tank, so it is held as long as a lone lock run.
# Later steps move the phase of a locked tank only a little, and settle in
# a few tens of ns.
proc corerun::holding {code centre sign offsets vin tolerance} {
    variable count
    set steps {}
    set start 0.0
    set phase 0.0
    set points [list 0 0]
    set measures {}
    set index 0
    foreach offset $offsets {
        if {$index == 0} {
            lassign {400e-9 250e-9 120} length settle cycles
        } else {
            lassign {110e-9 30e-9 60} length settle cycles
        }
        set fin [expr {$centre * (1 + $sign * $offset / 100.0)}]
        set end [expr {$start + $length}]
        set phase [expr {$phase + 2 * acos(-1) * $fin * $length}]
        lappend points [format %.6e $end] [format %.9g $phase]
        set from [format %.6e [expr {$start + $settle}]]
        lappend measures \
            ".meas tran first$index when v(xsetup.osc_clk)=\{vdd/2\} rise=1 td=$from" \
            ".meas tran last$index when v(xsetup.osc_clk)=\{vdd/2\} rise=[expr {$cycles + 1}] td=$from"
        lappend steps [list $fin $cycles]
        set start $end
        incr index
    }
    set stop [expr {$start + 5e-9}]
    lappend points [format %.6e $stop] [format %.9g [expr {$phase + 2 * acos(-1) * $fin * 5e-9}]]
    set carrier [list "vphase phase 0 pwl($points)" "bcarrier carrier 0 v=$vin*sin(v(phase))"]
    set text [deck $code 1 $centre $vin [format %.6e $stop] $carrier]
    append text \n [join $measures \n] \n .end
    set values [simulate run[incr count] $text]
    set where "core run $count (code $code, carrier stepped from $centre Hz)"
    set locked {}
    set index 0
    foreach step $steps {
        lassign $step fin cycles
        set span [expr {[value $values last$index $where] - [value $values first$index $where]}]
        lappend locked [expr {abs($cycles / $span - $fin) / $fin < $tolerance}]
        incr index
    }
    return $locked
}

# The co-simulated logic for a deck in folder. ngspice lowers the case
# of a path in sim_args, so the compiled RTL is linked into the folder
# and named from there, as the sign-off command does for plain decks.
proc corerun::cosim_logic {folder} {
    variable root
    set compiled [file join $root build logic saulock_sar.vvp]
    if {![file exists $compiled]} {
        error "$compiled is missing: run make first"
    }
    set link [file join $folder saulock_sar.vvp]
    file delete $link
    file link -symbolic $link $compiled
    set channel [open [file join $root cells saulock_logic_cosim.spice] r]
    set text [read $channel]
    close $channel
    set count [regsub -all {\$ROOT/build/logic/saulock_sar\.vvp} $text ./saulock_sar.vvp text]
    if {$count != 1} {
        error "saulock_logic_cosim.spice names the compiled RTL $count times, expected once"
    }
    set copy [file join $folder saulock_logic_cosim.spice]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return ".include \"$copy\""
}

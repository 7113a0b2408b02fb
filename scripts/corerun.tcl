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

# True when the sign-off netlist already holds the core, as it does when
# the core is drawn and extracted; the schematic is then not included.
proc corerun::core_in {netlist} {
    if {$netlist eq ""} {
        return 0
    }
    set file [open $netlist]
    set text [read $file]
    close $file
    return [regexp -nocase -line {^\s*\.subckt\s+saulock_core\s} $text]
}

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
    set nets "tank_p tank_n rf_in iref_osc iref_inj en inj_en code4 code3 code2 code1 code0 osc_clk clk_out"
    set core [list ".include \"$root/cells/saulock_core.spice\""]
    if {[core_in $netlist]} {
        set core {}
    }
    set lines [list "* saulock core run, code $code, injection $injection, $fin Hz" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$root/cells/saulock_bias.spice\"" \
        {*}$core \
        ".include \"$root/benches/saulock_inductor.spice\"" \
        ".include \"$root/benches/saulock_core_setup.spice\"" \
        "vdd vdd 0 {vdd}" \
        {*}$carrier \
        "xsetup vdd carrier [join $drives] $nets saulock_core_setup" \
        "xcore vdd 0 $nets saulock_core" \
        ".tran 10p $stop" \
        ".option method=gear"]
    return [join $lines \n]
}

# Mean free-running oscillator and carrier frequencies over 60 cycles
# from 120 ns, from the slicer output's and the carrier's rising edges.
# The carrier at rf_in pulls a tank near its own frequency into a beat
# slower than either window, so this differs from a mean over 100 cycles
# from 150 ns by up to 0.06% there, and by 0.008% at most at codes far
# from the carrier.
proc corerun::frequency {code fin vin} {
    variable count
    lassign {200n 120n 60} stop from cycles
    set last [expr {$cycles + 1}]
    set text [deck $code 0 $fin $vin $stop]
    append text \n [join [list \
        ".meas tran osc_first when v(osc_clk)=\{vdd/2\} rise=1 td=$from" \
        ".meas tran osc_last when v(osc_clk)=\{vdd/2\} rise=$last td=$from" \
        ".meas tran carrier_first when v(carrier)=0 rise=1 td=$from" \
        ".meas tran carrier_last when v(carrier)=0 rise=$last td=$from" \
        ".end"] \n]
    set values [simulate run[incr count] $text]
    set where "core run $count (code $code, free-running, $fin Hz)"
    set oscillator [expr {$cycles / ([value $values osc_last $where] - [value $values osc_first $where])}]
    set carrier [expr {$cycles / ([value $values carrier_last $where] - [value $values carrier_first $where])}]
    return [list $oscillator $carrier]
}

# The codes of the targets, from the free-running ends of the bank (1/f^2
# linear in code). Prints both ends and returns {target code ...}.
proc corerun::codes {targets vin} {
    lassign [frequency 0 915e6 $vin] top
    lassign [frequency 31 915e6 $vin] bottom
    set offset [expr {1.0 / ($top * $top)}]
    set slope [expr {(1.0 / ($bottom * $bottom) - $offset) / 31.0}]
    puts [format "free_code0_mhz = %.6g" [expr {$top / 1e6}]]
    puts [format "free_code31_mhz = %.6g" [expr {$bottom / 1e6}]]
    set codes {}
    foreach target $targets {
        set code [expr {round((1.0 / ($target * $target) - $offset) / $slope)}]
        lappend codes $target [expr {max(0, min(31, $code))}]
    }
    return $codes
}

# The steps of a carrier that takes each offset (in % of centre, signed
# by sign) in turn: the first for 300 ns, measured over 120 cycles from
# 150 ns, and the others for 110 ns, measured over 60 cycles from 30 ns
# into the step. Returns {steps points stop}, where each step is {offset
# start end fin cycles from}, points is the PWL of the carrier's phase
# (exact within each step, printed with format) and stop is 5 ns past
# the last step.
proc corerun::schedule {centre sign offsets format} {
    set start 0.0
    set phase 0.0
    set points [list 0 0]
    set steps {}
    set index 0
    foreach offset $offsets {
        if {$index == 0} {
            lassign {300e-9 150e-9 120} length settle cycles
        } else {
            lassign {110e-9 30e-9 60} length settle cycles
        }
        set fin [expr {$centre * (1 + $sign * $offset / 100.0)}]
        set end [expr {$start + $length}]
        set phase [expr {$phase + 2 * acos(-1) * $fin * $length}]
        lappend points [format %.6e $end] [format $format $phase]
        lappend steps [list $offset $start $end $fin $cycles [format %.6e [expr {$start + $settle}]]]
        set start $end
        incr index
    }
    set stop [expr {$start + 5e-9}]
    lappend points [format %.6e $stop] [format $format [expr {$phase + 2 * acos(-1) * $fin * 5e-9}]]
    return [list $steps $points $stop]
}

# Lock at each offset of a carrier stepped outward from the centre in one
# run, injection on from the start. offsets are in % of centre, signed by
# sign, and a 1 is returned for each offset where the oscillator's mean
# frequency is within tolerance of the carrier's. The first step starts
# with the tank and is measured from 150 ns, once it has locked. Later
# steps move the phase of a locked tank within a few time constants
# of Adler's equation, some 4 ns, and are measured from 30 ns.
proc corerun::holding {code centre sign offsets vin tolerance} {
    variable count
    lassign [schedule $centre $sign $offsets %.9g] steps points stop
    set measures {}
    set index 0
    foreach step $steps {
        lassign $step offset start end fin cycles from
        lappend measures \
            ".meas tran first$index when v(osc_clk)=\{vdd/2\} rise=1 td=$from" \
            ".meas tran last$index when v(osc_clk)=\{vdd/2\} rise=[expr {$cycles + 1}] td=$from"
        incr index
    }
    set carrier [list "vphase phase 0 pwl($points)" "bcarrier carrier 0 v=$vin*sin(v(phase))"]
    set text [deck $code 1 $centre $vin [format %.6e $stop] $carrier]
    append text \n [join $measures \n] \n .end
    set values [simulate run[incr count] $text]
    set where "core run $count (code $code, carrier stepped from $centre Hz)"
    set locked {}
    set index 0
    foreach step $steps {
        lassign $step - - - fin cycles
        set span [expr {[value $values last$index $where] - [value $values first$index $where]}]
        lappend locked [expr {abs($cycles / $span - $fin) / $fin < $tolerance}]
        incr index
    }
    return $locked
}

# Phase detector of the edge searches, not part of the design: see
# corerun::edge. The phase is held at hold and slips count from lock.
proc corerun::detector {hold lock} {
    return [list \
        "* phase detector of the testbench, not part of the design" \
        "bsign_o sign_o 0 v=tanh(20*(v(osc_clk)-\{vdd/2\})/\{vdd\})" \
        "bmix_i mix_i 0 v=v(sign_o)*tanh(20*sin(v(phase)))" \
        "bmix_q mix_q 0 v=v(sign_o)*tanh(20*cos(v(phase)))" \
        "rlp_i mix_i lp_i 5k" "clp_i lp_i 0 1p" \
        "rlp_q mix_q lp_q 5k" "clp_q lp_q 0 1p" \
        "bcycle cycle 0 v=(v(lp_q) >= 0 ? 1 : -1)*(1 - v(lp_i))/4" \
        "vtrack track 0 pwl(0 1 [format %.6e $hold] 1 [format %.6e [expr {$hold + 1e-10}]] 0)" \
        "shold cycle held track 0 trackswitch" \
        ".model trackswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12" \
        "cheld held 0 1p" \
        "bslip slip 0 v=(time > [format %.6e $lock] ? min(cos(6.2832*(v(cycle)-v(held))) + 0.951, v(size) - 0.5) : 1)" \
        "bsize size 0 v=abs(v(lp_i)) + abs(v(lp_q))"]
}

# Control lines that run until the detector sees a slip and print
# stop_time and least_size, the smallest |I| + |Q| from lock until 20 ns
# before the stop (the whole of it where the run stopped sooner).
proc corerun::detector_stop {lock} {
    set from [format %.6e $lock]
    return [list \
        "stop when v(slip) < 0" \
        "run" \
        "let last = length(time) - 1" \
        "let stop_time = time\[last\]" \
        "echo stop_time = \$&stop_time" \
        "let size_end = stop_time - 20e-9" \
        "if size_end < $from" \
        "let size_end = stop_time" \
        "end" \
        "meas tran least_size min v(size) from=$from to=\$&size_end"]
}

# Edge of the holding range on one side, in one run. The core locks to a
# carrier at centre for 300 ns, the carrier moves to start % in 100 ns
# and then steps outward by step % every dwell (110 ns) up to maximum %,
# so the figure resolves one step. A phase detector built in the testbench
# mixes osc_clk with the carrier's sign and with its quadrature sign (two
# XOR products, filtered over 5 ns), which for square waves lie on the
# diamond |I| + |Q| = 1, where the phase in cycles is sgn(Q) (1 - I) / 4.
# Its value at 290 ns is held, and the run stops where the phase is 0.45
# cycle away from it: a locked core never gets there, and a slipping one
# passes it within a cycle. It also stops where |I| + |Q| falls below
# 0.5, because a core that beats faster than the filter averages the
# products away, and the phase read from them is then meaningless. A
# step 0.25% past the edge slips within about 40 ns, well inside a step.
# Returns the last offset held for a whole step (0 when the ramp or the
# first step was lost, maximum when every step held) and the smallest |I| + |Q| seen
# until 20 ns before the stop, which shows that the detector read a
# steady phase while locked.
proc corerun::edge {code centre sign vin {start 4.5} {step 0.25} {maximum 15.0} {dwell 110e-9}} {
    variable count
    set pi [expr {acos(-1)}]
    set hold 290e-9
    set lock 300e-9
    set ramp 100e-9
    set count_steps [expr {int(round(($maximum - $start) / $step)) + 1}]
    set stop [expr {$lock + $ramp + $count_steps * $dwell}]
    # offset in % at time t
    set offset_at {{t lock ramp dwell start step} {
        if {$t <= $lock} {
            return 0.0
        } elseif {$t <= $lock + $ramp} {
            return [expr {$start * ($t - $lock) / $ramp}]
        }
        return [expr {$start + $step * floor(($t - $lock - $ramp) / $dwell)}]
    }}
    # the phase, integrated over 1 ns pieces (exact within each step)
    set points [list 0 0]
    set phase 0.0
    set piece 1e-9
    set pieces [expr {int(round($stop / $piece)) + 5}]
    for {set index 1} {$index <= $pieces} {incr index} {
        set t [expr {$index * $piece}]
        set middle [expr {$t - $piece / 2}]
        set offset [apply $offset_at $middle $lock $ramp $dwell $start $step]
        set phase [expr {$phase + 2 * $pi * $centre * (1 + $sign * $offset / 100.0) * $piece}]
        lappend points [format %.6e $t] [format %.12g $phase]
    }
    set carrier [concat [list "vphase phase 0 pwl($points)" "bcarrier carrier 0 v=$vin*sin(v(phase))"] \
        [detector $hold $lock]]
    set text [deck $code 1 $centre $vin [format %.6e $stop] $carrier]
    append text \n [join [concat [list ".control"] [detector_stop $lock] [list "quit" ".endc" ".end"]] \n]
    set values [simulate run[incr count] $text]
    set where "core run $count (code $code, carrier stepped outward from $centre Hz)"
    set stopped [value $values stop_time $where]
    set size [value $values least_size $where]
    if {$stopped >= $stop - 1e-9} {
        return [list $maximum $size]
    }
    if {$stopped <= $lock + $ramp} {
        return [list 0.0 $size]
    }
    # The step in which the run stopped was lost, and the one before it
    # held. A slip in the first step leaves no step held, since the ramp
    # only passed through the offsets below start.
    set lost [apply $offset_at $stopped $lock $ramp $dwell $start $step]
    if {$lost < $start + $step / 2} {
        return [list 0.0 $size]
    }
    return [list [expr {$lost - $step}] $size]
}

# The lock ladder of corerun::holding and the edge search of
# corerun::edge in one run, for a code where both are wanted. The
# carrier takes the offsets of the ladder as holding does, with the
# phase detector of corerun::edge holding its phase at 290 ns, inside
# the first step, and then steps on outward by step % every 110 ns up to
# maximum %. The run stops at the first slip. Returns {flags edge lost
# size}: a flag for each offset of the ladder, 1 where its mean frequency
# was within tolerance and its measurement ended before the stop, the
# last offset held for a whole step (maximum when every step held), the
# offset of the step that slipped ("" for none), and the smallest
# |I| + |Q| while locked.
proc corerun::ladder {code centre sign offsets vin tolerance {step 0.25} {maximum 15.0}} {
    variable count
    set half [expr {[setting SIGNOFF_VDD 1.8] / 2.0}]
    set ladder [llength $offsets]
    set next [expr {[lindex $offsets end] + $step}]
    while {$next <= $maximum + 1e-9} {
        lappend offsets $next
        set next [expr {$next + $step}]
    }

    # steps and the ladder's measures
    lassign [schedule $centre $sign $offsets %.12g] steps points stop
    set measures {}
    for {set index 0} {$index < $ladder} {incr index} {
        lassign [lindex $steps $index] offset start end fin cycles from
        lappend measures \
            "if stop_time > [format %.6e $end]" \
            "meas tran first$index when v(osc_clk)=$half rise=1 td=$from" \
            "meas tran last$index when v(osc_clk)=$half rise=[expr {$cycles + 1}] td=$from" \
            "end"
    }

    set carrier [concat [list "vphase phase 0 pwl($points)" "bcarrier carrier 0 v=$vin*sin(v(phase))"] \
        [detector 290e-9 300e-9]]
    set text [deck $code 1 $centre $vin [format %.6e $stop] $carrier]
    append text \n [join [concat [list ".control"] [detector_stop 300e-9] $measures [list "quit" ".endc" ".end"]] \n]
    set values [simulate run[incr count] $text]
    set where "core run $count (code $code, carrier stepped outward from $centre Hz)"
    set stopped [value $values stop_time $where]
    set size [value $values least_size $where]

    set flags {}
    set edge $maximum
    set lost ""
    set index 0
    foreach item $steps {
        lassign $item offset begin end fin cycles
        if {$index < $ladder} {
            set flag 0
            if {$end < $stopped && [dict exists $values first$index] && [dict exists $values last$index]} {
                set span [expr {[dict get $values last$index] - [dict get $values first$index]}]
                set flag [expr {abs($cycles / $span - $fin) / $fin < $tolerance}]
            }
            lappend flags $flag
        }
        if {$stopped < $stop - 1e-9 && $stopped >= $begin && $stopped < $end} {
            set edge [expr {$index == 0 ? 0.0 : [lindex $steps $index-1 0]}]
            set lost $offset
        }
        incr index
    }
    return [list $flags $edge $lost $size]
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

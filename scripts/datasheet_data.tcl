# ----------------------------------------------------------------------
# datasheet_data.tcl  data files of the datasheet curves
# ----------------------------------------------------------------------

# A file or line that is missing or cannot be read stops the script
# before it writes anything.
#
#   tclsh scripts/datasheet_data.tcl RUN_DIR AMPLITUDE_DIR RUN AMP_RUN FOLDER

namespace eval datasheet {
    variable corners {tt ss ff}
    variable band_low 902.0
    variable band_high 928.0
    variable channel_step 0.5
}

# ----------------------------------------------------------------------
# Files and lines
# ----------------------------------------------------------------------

proc datasheet::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the one folder or file that a pattern names
proc datasheet::only {pattern what} {
    set paths [glob -nocomplain $pattern]
    if {[llength $paths] != 1} {
        error "expected one $what at $pattern, found [llength $paths]"
    }
    return [lindex $paths 0]
}

# a line 'name = number', exactly once
proc datasheet::value {text name where} {
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "$where: expected one line '$name = number', found [expr {[llength $values] / 2}]"
    }
    return [number [lindex $values 1] $name $where]
}

# a line 'name value' of a parameter file, exactly once
proc datasheet::term {path name} {
    set values [regexp -all -inline -line "^$name\\s+(\\S+)\\s*\$" [slurp $path]]
    if {[llength $values] != 2} {
        error "$path: expected one line '$name value', found [expr {[llength $values] / 2}]"
    }
    return [number [lindex $values 1] $name $path]
}

proc datasheet::number {value what where} {
    if {![string is double -strict $value] || [string tolower $value] eq "nan"} {
        error "$where: $what '$value' is not a number"
    }
    return $value
}

# ----------------------------------------------------------------------
# Code table and free-running runs
# ----------------------------------------------------------------------

# the 32 frequencies of a parameter file, code 0 first, in Hz
proc datasheet::code_table {path} {
    set table [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^free_hz\s+(\S+)\s+(\S+)\s*$} $line - code hz]} {
            if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                error "$path: '$line' does not name a code of the bank"
            }
            if {[dict exists $table $code]} {
                error "$path: code $code is given twice"
            }
            dict set table $code [number $hz "frequency of code $code" $path]
        }
    }
    set frequencies {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $table $code]} {
            error "$path: no free_hz line for code $code"
        }
        lappend frequencies [dict get $table $code]
    }
    return $frequencies
}

# A dict of code to {measured fitted} in MHz, from the lines
# 'code 13: 916.394 MHz measured, 915.199 MHz fitted, -0.1304%'
proc datasheet::free_runs {text where} {
    set runs [dict create]
    foreach line [split $text \n] {
        if {![regexp {^code\s+\d} $line]} {
            continue
        }
        if {![regexp {^code\s+(\d+): (\S+) MHz measured, (\S+) MHz fitted, \S+%$} $line - code measured fitted]} {
            error "$where: cannot read '$line'"
        }
        if {[dict exists $runs $code]} {
            error "$where: code $code was measured twice"
        }
        dict set runs $code [list [number $measured "frequency at code $code" $where] \
            [number $fitted "fitted frequency at code $code" $where]]
    }
    if {[dict size $runs] == 0} {
        error "$where: no line 'code N: F MHz measured, F MHz fitted, E%'"
    }
    return $runs
}

# codes measured as a check of the fit, not fitted to
proc datasheet::check_codes {text where} {
    set codes {}
    foreach {- code} [regexp -all -inline -line {^table_error_code(\d+)_pct = \S+$} $text] {
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        error "$where: no line 'table_error_codeN_pct = number'"
    }
    return $codes
}

# ----------------------------------------------------------------------
# Channel sweep
# ----------------------------------------------------------------------

# A list of {channel_mhz code error_pct status} from the lines
# 'channel 902.0 MHz: code 16, -0.293%, cal_done at 1007.2062 ns', one
# for every channel of the band, in order.
proc datasheet::channels {text where} {
    variable band_low
    variable band_high
    variable channel_step
    set rows {}
    set failures 0
    foreach line [split $text \n] {
        if {![string match "channel *" $line]} {
            continue
        }
        if {![regexp {^channel (\S+) MHz: code (\S+), (\S+)%, cal_done at \S+ ns(, FAIL: .*)?$} $line \
                - channel code error failure]} {
            error "$where: cannot read '$line'"
        }
        if {![string is integer -strict $code]} {
            error "$where: no calibrated code in '$line'"
        }
        number $error "free-running error" "$where, channel $channel MHz"
        set status passed
        if {$failure ne ""} {
            set status failed
            incr failures
        }
        lappend rows [list [number $channel "channel" $where] $code $error $status]
    }
    set count [expr {int(round(($band_high - $band_low) / $channel_step)) + 1}]
    if {[llength $rows] != $count} {
        error "$where: [llength $rows] channel lines, expected $count"
    }
    set index 0
    foreach row $rows {
        set expected [expr {$band_low + $index * $channel_step}]
        if {abs([lindex $row 0] - $expected) > 1e-6} {
            error "$where: channel line [expr {$index + 1}] is at [lindex $row 0] MHz, expected $expected MHz"
        }
        incr index
    }
    set failed [value $text channels_failed $where]
    if {$failed != $failures} {
        error "$where: channels_failed = $failed, but $failures channel lines say FAIL"
    }
    return $rows
}

# ----------------------------------------------------------------------
# Lock ladders
# ----------------------------------------------------------------------

# the carrier's peak in mV, the same in every deck that holds a carrier
proc datasheet::carrier_peak {decks where} {
    set peaks {}
    foreach deck $decks {
        foreach line [split [slurp $deck] \n] {
            if {[regexp {^bcarrier carrier 0 v=(\S+)\*sin\(} $line - peak] ||
                [regexp {^vsrc carrier 0 sin\(0 (\S+) } $line - peak]} {
                number $peak "carrier peak" $deck
                set peak [format %.6g [expr {1e3 * $peak}]]
                if {$peak ni $peaks} {
                    lappend peaks $peak
                }
            }
        }
    }
    if {[llength $peaks] != 1} {
        error "$where: expected one carrier peak in the decks, found [llength $peaks] ([join $peaks {, }] mV)"
    }
    return [lindex $peaks 0]
}

# One run of corerun::edge, judged from its deck and log. The carrier's
# offset from the centre is read from the phase source, and the steps
# are the stretches of at least 50 ns at one offset past the lock at the
# centre. The run's result is "edge" when the step before the one in
# which it stopped was held, "floor" when it held every step and
# "ceiling" when it slipped in its first step, just after the ramp.
# corerun::edge then reports the offset one step below, which the ramp
# crossed but the core never held for a step. "lost" means the run
# stopped before its first step. Returns a dict of code, centre_mhz,
# peak_mv, bound, held_pct (the step held, or "") and lost_pct.
proc datasheet::ladder_run {deck_text log_text where} {
    set pi [expr {acos(-1)}]
    if {![regexp -line {^\* saulock core run, code (\d+), injection 1, (\S+) Hz$} $deck_text - code centre]} {
        error "$where: the deck's title line does not name a code and a centre"
    }
    number $centre "centre" $where
    if {![regexp -line {^vphase phase 0 pwl\((.*)\)$} $deck_text - points]} {
        error "$where: the deck has no phase source of a lock ladder"
    }
    if {![regexp -line {^bcarrier carrier 0 v=(\S+)\*sin\(v\(phase\)\)$} $deck_text - peak]} {
        error "$where: the deck has no carrier source"
    }
    if {![regexp -line {^\.tran \S+ (\S+)$} $deck_text - stop]} {
        error "$where: the deck has no .tran line"
    }
    number $stop "end of the run" $where
    set stopped [value $log_text stop_time "$where, log"]
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "$where: the phase source has no pairs of time and phase"
    }

    # stretches at one offset, in %
    set segments {}
    lassign [lrange $points 0 1] previous_time previous_phase
    foreach {time phase} [lrange $points 2 end] {
        number $time "time" $where
        number $phase "phase" $where
        set offset [expr {100.0 * (($phase - $previous_phase) / ($time - $previous_time) / (2 * $pi * $centre) - 1.0)}]
        if {[llength $segments] && abs($offset - [lindex $segments end 0]) < 1e-3} {
            lset segments end 2 $time
        } else {
            lappend segments [list $offset $previous_time $time]
        }
        lassign [list $time $phase] previous_time previous_phase
    }
    if {abs([lindex $segments 0 0]) > 1e-3} {
        error "$where: the carrier does not start at the centre"
    }
    set steps {}
    foreach segment [lrange $segments 1 end] {
        lassign $segment offset start end
        if {$end - $start >= 50e-9} {
            lappend steps $segment
        }
    }
    if {[llength $steps] == 0} {
        error "$where: the phase source holds no step"
    }

    set result [dict create code $code centre_mhz [expr {$centre / 1e6}] peak_mv [format %.6g [expr {1e3 * $peak}]]]
    if {$stopped >= $stop - 1e-9} {
        set held [expr {abs([lindex $steps end 0])}]
        return [dict merge $result [dict create bound floor held_pct $held lost_pct ""]]
    }
    set index 0
    foreach step $steps {
        lassign $step offset start end
        if {$stopped > $start && $stopped <= $end} {
            break
        }
        incr index
    }
    if {$index == [llength $steps]} {
        return [dict merge $result [dict create bound lost held_pct "" lost_pct ""]]
    }
    set lost [expr {abs([lindex $steps $index 0])}]
    if {$index == 0} {
        return [dict merge $result [dict create bound ceiling held_pct "" lost_pct $lost]]
    }
    set held [expr {abs([lindex $steps [expr {$index - 1}] 0])}]
    return [dict merge $result [dict create bound edge held_pct $held lost_pct $lost]]
}

# The lock edge of a model run above the centre: the last ladder run of
# its folder, checked against the lines that the testbench printed.
# Returns {code centre_mhz peak_mv edge_pct bound}.
proc datasheet::model_edge {folder} {
    set where [file join $folder command.log]
    set text [slurp $where]
    set pattern {^lock edge at code (\d+), (\S+) MHz: held at (\S+)% above the centre, least \|I\| \+ \|Q\| \S+$}
    if {![regexp -line $pattern $text - code centre printed]} {
        error "$where: no line 'lock edge at code N, F MHz: held at E% above the centre'"
    }
    set edge [value $text lock_pct $where]
    if {abs($edge - [number $printed "lock edge" $where]) > 1e-6} {
        error "$where: lock_pct = $edge, but the lock edge line gives $printed%"
    }

    set decks {}
    foreach deck [glob -nocomplain -directory $folder run*.sp] {
        if {[regexp {^run(\d+)\.sp$} [file tail $deck] - number] &&
            [regexp -line {^vphase phase 0 pwl\(} [slurp $deck]]} {
            lappend decks [list $number $deck]
        }
    }
    if {[llength $decks] == 0} {
        error "$folder: no deck of a lock ladder (run*.sp)"
    }
    set deck [lindex [lsort -integer -index 0 $decks] end 1]
    set log "[file rootname $deck].log"
    set run [ladder_run [slurp $deck] [slurp $log] $deck]

    if {[dict get $run code] != $code} {
        error "$deck: the ladder ran at code [dict get $run code], the lock edge line names code $code"
    }
    set bound [dict get $run bound]
    switch $bound {
        edge - floor {
            if {abs([dict get $run held_pct] - $edge) > 1e-3} {
                error "$deck: the ladder held [format %.4g [dict get $run held_pct]]%, but lock_pct = $edge"
            }
        }
        ceiling {
            if {$edge >= [dict get $run lost_pct]} {
                error "$deck: the ladder slipped at its first step, [format %.4g [dict get $run lost_pct]]%, but lock_pct = $edge"
            }
        }
        default {
            error "$deck: the last ladder run lost lock before its first step"
        }
    }
    return [list $code $centre [dict get $run peak_mv] $edge $bound]
}

# The lockrange testbench's edge on one side, from the lines
# 'lock edge code 14, low side, carrier stepped outward by 0.25% from
# 4.5%: held at 7%, slipped at 7.25%, ...' and 'lock_edge_low_pct = 7'.
# Returns {code edge_pct bound}.
proc datasheet::lockrange_edge {text side where} {
    set pattern "^lock edge code (\\d+), $side side, carrier stepped outward by (\\S+)% from (\\S+)%: (.*), least \\|I\\| \\+ \\|Q\\| while locked \\S+\$"
    set lines [regexp -all -inline -line $pattern $text]
    if {[llength $lines] != 5} {
        error "$where: expected one lock edge line on the $side side, found [expr {[llength $lines] / 5}]"
    }
    lassign $lines - code step start outcome
    set edge [value $text lock_edge_${side}_pct $where]
    if {[regexp {^held at (\S+)%, slipped at (\S+)%$} $outcome - held lost]} {
        set bound [expr {$held < $start ? "ceiling" : "edge"}]
    } elseif {[regexp {^held every step to (\S+)%$} $outcome - held]} {
        set bound floor
    } else {
        error "$where: the lockrange ladder found no edge on the $side side ($outcome)"
    }
    if {abs($held - $edge) > 1e-6} {
        error "$where: lock_edge_${side}_pct = $edge, but the lock edge line gives $held%"
    }
    return [list $code $edge $bound]
}

# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------

proc datasheet::write {path title heading lines} {
    set channel [open $path w]
    puts $channel "# [file tail $path]  $title"
    foreach line $heading {
        puts $channel [string trimright "# $line"]
    }
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc datasheet::main {run_dir amplitude_dir run amplitude_run folder} {
    variable corners
    foreach path [list $run_dir $amplitude_dir] {
        if {![file isdirectory $path]} {
            error "no folder $path"
        }
    }
    foreach name [list $run $amplitude_run] {
        if {![regexp {commit [0-9a-f]{7,40}} $name]} {
            error "'$name' names no commit; name each run by its commit"
        }
    }
    set spec [file join $run_dir spec]
    set generated "Generated by scripts/datasheet_data.tcl; do not edit."

    # frequency against code, and channel sweep
    set frequency_lines {}
    set sweep_lines {}
    foreach corner $corners {
        set model [file join $spec model $corner]
        set where [file join $model command.log]
        set text [slurp $where]
        set table [code_table [file join $model saulock_model.txt]]
        set runs [free_runs $text $where]
        set checks [check_codes $text $where]
        foreach code $checks {
            if {![dict exists $runs $code]} {
                error "$where: check code $code has no measured frequency"
            }
        }
        for {set code 0} {$code < 32} {incr code} {
            set fitted [expr {[lindex $table $code] / 1e6}]
            set measured -
            set use -
            if {[dict exists $runs $code]} {
                lassign [dict get $runs $code] measured printed
                if {abs($printed / $fitted - 1.0) > 2e-5} {
                    error "$where: code $code fitted at $printed MHz, the parameter file gives [format %.6g $fitted] MHz"
                }
                set use [expr {$code in $checks ? "check" : "fit"}]
            }
            lappend frequency_lines [format "  %-6s  %4d  %9.4f  %12s  %s" $corner $code $fitted $measured $use]
        }
        foreach row [channels $text $where] {
            lassign $row channel code error status
            lappend sweep_lines [format "  %-6s  %11.1f  %4d  %9s  %s" $corner $channel $code $error $status]
        }
    }

    # lock edges against carrier peak
    set lock_lines {}
    set lock_format "  %-6s  %-9s  %-5s  %7g  %4d  %10.3f  %8g  %s"
    set amplitude_peaks {}
    set run_peaks {}
    foreach corner $corners {
        set points [dict create]
        set model [file join $spec model $corner]
        set peak_mv [term [file join $model saulock_model.txt] lock_mv]
        lassign [model_edge $model] code centre deck_mv edge bound
        if {abs($deck_mv - $peak_mv) > 1e-6} {
            error "$model: lock_mv = $peak_mv, but the ladder's carrier peak is $deck_mv mV"
        }
        dict set points [format %g $peak_mv] [list $code $centre $edge $bound]
        lappend run_peaks [format %g $peak_mv]

        set peaks {}
        foreach path [lsort [glob -nocomplain -types d -directory $amplitude_dir $corner-*]] {
            set vin [string range [file tail $path] [string length $corner-] end]
            number $vin "carrier peak of folder [file tail $path]" $amplitude_dir
            set run_folder [file dirname [only [file join $path spec model * command.log] "model run"]]
            set peak_mv [term [file join $run_folder saulock_model.txt] lock_mv]
            lassign [model_edge $run_folder] code centre deck_mv edge bound
            if {abs($peak_mv - 1e3 * $vin) > 1e-6 || abs($deck_mv - $peak_mv) > 1e-6} {
                error "$run_folder: folder at $vin V, lock_mv = $peak_mv, ladder at $deck_mv mV"
            }
            set key [format %g $peak_mv]
            if {[dict exists $points $key]} {
                error "$run_folder: a second lock edge at $key mV and $corner"
            }
            dict set points $key [list $code $centre $edge $bound]
            lappend peaks $key
        }
        if {[llength $peaks] == 0} {
            error "$amplitude_dir: no model run at $corner (folders $corner-VIN)"
        }
        if {[llength $amplitude_peaks] && [lsort -real $peaks] ne [lsort -real $amplitude_peaks]} {
            error "$amplitude_dir: runs at $corner are at [join $peaks {, }] mV, at [lindex $corners 0] at [join $amplitude_peaks {, }] mV"
        }
        set amplitude_peaks $peaks
        foreach key [lsort -real [dict keys $points]] {
            lassign [dict get $points $key] code centre edge bound
            lappend lock_lines [format $lock_format $corner model above $key $code $centre $edge $bound]
        }

        set lockrange [file join $spec lockrange $corner]
        set where [file join $lockrange command.log]
        set text [slurp $where]
        set centre [value $text centre_915_mhz $where]
        set peak_mv [carrier_peak [glob -nocomplain -directory $lockrange run*.sp] $lockrange]
        foreach side {low high} name {below above} {
            lassign [lockrange_edge $text $side $where] code edge bound
            lappend lock_lines [format $lock_format $corner lockrange $name $peak_mv $code $centre $edge $bound]
        }
        lappend run_peaks $peak_mv
    }

    file mkdir $folder
    write [file join $folder frequency_code.dat] "free-running frequency against code" [list $generated \
        "Run: $run" \
        "Source: extracted core, free-running, measured by the model testbench, and the code table fitted to it" \
        "" \
        "corner  code  table_mhz  measured_mhz  use"] $frequency_lines
    write [file join $folder sweep_error.dat] "free-running error at the calibrated code" [list $generated \
        "Run: $run" \
        "Source: model, one wake-up on every channel with the code table of its corner" \
        "" \
        "corner  channel_mhz  code  error_pct  status"] $sweep_lines
    write [file join $folder lock_amplitude.dat] "edges of the holding range against carrier peak" [list $generated \
        "Run: $run" \
        "Amplitude run: $amplitude_run" \
        "Run peaks: [join [lsort -real -unique $run_peaks] {, }] mV" \
        "Amplitude run peaks: [join [lsort -real $amplitude_peaks] {, }] mV" \
        "Source: extracted core, lock ladders of the model and lockrange testbenches at the code for 915 MHz" \
        "" \
        "The bound is edge where the step before the one lost was held, floor where every step" \
        "held (the edge lies above), and ceiling where the ladder slipped at its first step, so the" \
        "edge lies below that step and the figure given was never held." \
        "" \
        "corner  testbench  side   peak_mv  code  centre_mhz  edge_pct  bound"] $lock_lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh scripts/datasheet_data.tcl RUN_DIR AMPLITUDE_DIR RUN AMP_RUN FOLDER"
        exit 2
    }
    if {[catch {datasheet::main {*}$argv} message]} {
        puts stderr "datasheet_data: $message"
        exit 1
    }
}

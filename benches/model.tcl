# ----------------------------------------------------------------------
# model.tcl  block runs, model wake-up and channel sweep
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts wholerun.tcl]
source [file join [file dirname [info script]] .. scripts modelfit.tcl]

set vin [corerun::setting SIGNOFF_VIN 0.15]
set vdd [corerun::setting SIGNOFF_VDD 1.8]
set corner [corerun::setting SIGNOFF_CORNER tt]
set folder [corerun::setting SIGNOFF_DIR .]
set root $corerun::root

# MODEL_TERMS=lock rebuilds the lock term alone and takes the others from
# the committed parameter file of the corner; it runs the sweep only.
set rebuild [corerun::setting MODEL_TERMS all]
if {$rebuild ni {all lock}} {
    error "MODEL_TERMS must be all or lock, not '$rebuild'"
}

set fit_codes {0 1 2 4 8 16 31}
set check_codes {13 22}
set channels 53
set first_channel 902e6
set channel_step 500e3
set error_limit 2.5
set hold_start 1.5e-6

# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

# Free-running frequency of the core as corerun::frequency measures it,
# with the tank's start as well: the first slicer edge after which every
# edge follows at the free-running period, timed from en.
proc free_run {code {extra {}} {saves {}} {carrier {}}} {
    global vin vdd folder
    lassign {200n 120n 60} stop from cycles
    set last [expr {$cycles + 1}]
    set text [corerun::deck $code 0 915e6 $vin $stop $carrier]
    append text \n [join [concat $extra [list \
        ".meas tran en_time when v(en)=\{vdd/2\} rise=1" \
        ".meas tran osc_first when v(osc_clk)=\{vdd/2\} rise=1 td=$from" \
        ".meas tran osc_last when v(osc_clk)=\{vdd/2\} rise=$last td=$from" \
        ".control" "run" "wrdata code$code.txt v(osc_clk)" {*}$saves "quit" ".endc" \
        ".end"]] \n]
    set values [corerun::simulate code$code $text]
    set where "free-running run at code $code"
    set frequency [expr {$cycles / ([corerun::value $values osc_last $where] - [corerun::value $values osc_first $where])}]
    lassign [dict get [lockmeas::read_wrdata [file join $folder code$code.txt] 1] 0] times clock
    set running [steady [lockmeas::crossings $times $clock [expr {$vdd / 2}] rise] [expr {1.0 / $frequency}] 200e-9]
    if {$running eq ""} {
        error "$where: the tank never ran steadily"
    }
    return [list $frequency [expr {$running - [corerun::value $values en_time $where]}] $values]
}

# The carrier slicer, from the run at code 0, which alone has its
# carrier source at 0 V. The leak is read at rf_in, where the core set-up
# holds the carrier slicer disabled. Two more slicers sit beside the core: one fed a
# sine whose peak ramps from 0 to 150 mV over 150 ns gives the least peak
# that the slicer squares and the peak at its first edge (the onset), and
# one fed the full carrier from the start gives the delay from en to its
# first edge.
set ramp_start 50e-9
set ramp_length 150e-9
set ramp_peak 0.15

proc slicer_lines {} {
    global vin ramp_start ramp_length ramp_peak
    return [list \
        "bramp ramp 0 v=[expr {$ramp_peak / $ramp_length}]*min(max(time-$ramp_start,0),$ramp_length)*sin(2*pi*915e6*time)" \
        "rramp ramp ramp_in 300" \
        "cramp ramp_in 0 10f" \
        "xramp_slicer vdd 0 en ramp_in ramp_clk saulock_rf_slicer" \
        "xramp_divider vdd 0 en ramp_clk vdd 0 ramp_half ramp_logic saulock_prescaler" \
        "vfull full 0 sin(0 $vin 915e6)" \
        "rfull full full_in 300" \
        "cfull full_in 0 10f" \
        "xfull_slicer vdd 0 en full_in full_clk saulock_rf_slicer" \
        "xfull_divider vdd 0 en full_clk vdd 0 full_half full_logic saulock_prescaler" \
        ".meas tran leak_pp pp v(rf_in) from=150n to=200n"]
}

proc slicer_figures {values} {
    global vdd folder ramp_start ramp_length ramp_peak
    set enable [corerun::value $values en_time "run at code 0"]
    set leak_mv [expr {500.0 * [corerun::value $values leak_pp "run at code 0"]}]
    set waves [lockmeas::read_wrdata [file join $folder slicer.txt] 2]
    set half [expr {$vdd / 2}]
    set period [expr {1.0 / 915e6}]
    set end [expr {$ramp_start + $ramp_length}]
    lassign [dict get $waves 0] times ramp_clock
    set edges [lockmeas::crossings $times $ramp_clock $half rise]
    set squared [steady $edges $period $end]
    if {$squared eq ""} {
        error [format "run at code 0: the slicer never squared a %g mV carrier" [expr {1e3 * $ramp_peak}]]
    }
    set threshold_mv [expr {1e3 * $ramp_peak * max(0.0, $squared - $ramp_start) / $ramp_length}]
    set later [lmap edge $edges {expr {$edge > $ramp_start ? $edge : [continue]}}]
    set onset_mv [expr {1e3 * $ramp_peak * ([lindex $later 0] - $ramp_start) / $ramp_length}]
    lassign [dict get $waves 1] - full_clock
    set running [steady [lockmeas::crossings $times $full_clock $half rise] $period $end]
    if {$running eq ""} {
        error "run at code 0: the slicer never squared the full carrier"
    }
    return [list $leak_mv $threshold_mv [expr {1e9 * ($running - $enable)}] $onset_mv]
}

# The first edge after which every edge follows the one before within a
# quarter period of period, up to the end of the run at until; "" when
# none does.
proc steady {edges period until} {
    set first ""
    set previous ""
    foreach edge $edges {
        if {$previous ne "" && abs($edge - $previous - $period) > 0.25 * $period} {
            set first ""
        } elseif {$first eq ""} {
            set first $edge
        }
        set previous $edge
    }
    if {[llength $edges] < 8 || $until - [lindex $edges end] > 2 * $period} {
        return ""
    }
    return $first
}

# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------

proc compile_model {} {
    global folder root
    set compiled [file join $folder saulock_model.vvp]
    exec iverilog -g2012 -o $compiled [file join $root model saulock_model.sv] \
        [file join $root model saulock_model_run.sv] [file join $root rtl saulock_sar.sv]
    return $compiled
}

# One wake-up a channel. Returns a list of {fin code edges_file} per channel.
proc run_model {compiled parameters first step count name} {
    global folder vin
    set out [file join $folder $name]
    file mkdir $out
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $compiled +params=$parameters +vin_mv=[expr {1e3 * $vin}] +first_hz=$first \
        +step_hz=$step +channels=$count +out=$out 2>@1} output]
    cd $here
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    if {$failed} {
        error "model run $name failed: [lindex [split $output \n] end]"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^channel (\d+) fin_hz (\S+) code (\S+) cal_done_ns (\S+)} $line -> number fin code done]} {
            lappend found [list $fin $code $done [file join $out [format channel_%02d.txt [scan $number %d]]]]
        }
    }
    if {[llength $found] != $count} {
        error "model run $name reported [llength $found] channels of $count"
    }
    return $found
}

# lockmeas::figures of one channel's edge file, or "" when it has no hold
# window to judge.
proc model_figures {path} {
    global hold_start
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach kind {en rise fall carrier} {
        set found($kind) {}
    }
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(en|rise|fall|carrier) (\S+)$} $line -> kind time] || ![string is double -strict $time]} {
            error "$path: '$line' is not an event"
        }
        lappend found($kind) $time
    }
    if {[llength $found(en)] != 1} {
        error "$path: [llength $found(en)] rises of en, expected one"
    }
    if {[catch {lockmeas::figures $found(rise) $found(fall) $found(carrier) $found(en) $hold_start} figures]} {
        return ""
    }
    return $figures
}

# ----------------------------------------------------------------------
# Terms of the model
# ----------------------------------------------------------------------

set committed [file join $root model params saulock_$corner.txt]
if {$rebuild eq "lock"} {
    lassign [modelfit::read $committed] - table terms
    puts "code table, start-up, leak, onset and threshold from $committed"
} else {
    # code table
    set measured [dict create]
    foreach code [concat $fit_codes $check_codes] {
        if {$code == 0} {
            lassign [free_run 0 [slicer_lines] {"wrdata slicer.txt v(ramp_clk) v(full_clk)"} {"vsrc carrier 0 0"}] \
                frequency start values
            set start_ns [expr {1e9 * $start}]
            lassign [slicer_figures $values] leak_mv threshold_mv slicer_ns onset_mv
        } else {
            lassign [free_run $code] frequency
        }
        dict set measured $code $frequency
    }
    set table [modelfit::table [dict filter $measured script {code -} {expr {$code in $fit_codes}}]]
    foreach code [dict keys $measured] {
        set frequency [dict get $measured $code]
        set fitted [lindex $table $code]
        puts [format "code %2d: %.6g MHz measured, %.6g MHz fitted, %+.4f%%" $code [expr {$frequency / 1e6}] \
            [expr {$fitted / 1e6}] [expr {100.0 * ($fitted / $frequency - 1.0)}]]
    }
    foreach code $check_codes {
        puts [format "table_error_code%d_pct = %.4g" $code \
            [expr {100.0 * ([lindex $table $code] / [dict get $measured $code] - 1.0)}]]
    }
    puts [format "start_ns = %.5g" $start_ns]

    puts [format "leak_mv = %.4g" $leak_mv]
    puts [format "threshold_mv = %.4g" $threshold_mv]
    puts [format "onset_mv = %.4g" $onset_mv]
    puts [format "slicer_ns = %.4g" $slicer_ns]
    set terms [dict create start_ns $start_ns leak_mv $leak_mv onset_mv $onset_mv threshold_mv $threshold_mv \
        slicer_ns $slicer_ns]
}

# Lock term. The extracted core holds lock well past the quarter-cycle
# phase where Adler's equation loses it, so w_lock is fitted to the
# measured holding range: the last step held above the centre at the
# code for 915 MHz, the smaller side at every corner in the lockrange
# runs. The search starts at 5%, and a core that loses 5% is stepped
# again from 0.25%.
set code [modelfit::nearest $table 915e6]
set centre [lindex $table $code]
lassign [corerun::edge $code $centre 1 $vin 5.0] edge size
if {$edge == 0.0} {
    lassign [corerun::edge $code $centre 1 $vin 0.25 0.25 4.75] edge size
}
puts [format "lock edge at code %d, %.6g MHz: held at %.4g%% above the centre, least |I| + |Q| %.3g" $code \
    [expr {$centre / 1e6}] $edge $size]
puts [format "lock_pct = %.4g" $edge]
dict set terms lock_pct $edge
dict set terms lock_mv [expr {1e3 * $vin}]

set parameters [file join $folder saulock_model.txt]
modelfit::write $parameters [list "saulock model parameters at corner $corner" \
    "Generated by benches/model.tcl from block runs of the extracted core ($rebuild terms rebuilt)."] \
    $corner $table $terms
set compiled [compile_model]

# ----------------------------------------------------------------------
# Wake-up at 915 MHz, transistors against the model
# ----------------------------------------------------------------------

if {$rebuild eq "all"} {
    lassign [wholerun::wakeup 915e6 $vin 0] circuit_code circuit_ns
    if {![string is double -strict $circuit_ns] || $circuit_ns eq "nan"} {
        error "the whole circuit did not lock at 915 MHz"
    }
    lassign [lindex [run_model $compiled $parameters 915e6 0 1 wakeup] 0] - model_code done path
    set figures [model_figures $path]
    if {$figures eq "" || [dict get $figures locked_at] eq ""} {
        error "the model did not lock at 915 MHz"
    }
    set model_ns [dict get $figures wakeup_ns]
    puts "model at 915 MHz: code $model_code, cal_done at $done ns"
    puts [format "model_wakeup_ns = %.6g" $model_ns]
    puts [format "wakeup_error_pct = %.4g" [expr {100.0 * ($model_ns - $circuit_ns) / $circuit_ns}]]
}

# ----------------------------------------------------------------------
# Channel sweep
# ----------------------------------------------------------------------

set failed 0
set worst 0.0
foreach channel [run_model $compiled $parameters $first_channel $channel_step $channels sweep] {
    lassign $channel fin code done path
    lassign [modelfit::channel $table $code $fin [model_figures $path] $error_limit] passed error_pct reason
    if {!$passed} {
        incr failed
    }
    if {[string is double -strict $error_pct] && $error_pct ne "nan" && abs($error_pct) > abs($worst)} {
        set worst $error_pct
    }
    puts [format "channel %.1f MHz: code %s, %s%%, cal_done at %s ns%s" [expr {$fin / 1e6}] $code \
        [expr {[string is double -strict $error_pct] && $error_pct ne "nan" ? [format %+.3f $error_pct] : $error_pct}] \
        $done [expr {$passed ? "" : ", FAIL: $reason"}]]
}
puts [format "sweep_worst_error_pct = %.4g" $worst]
puts "channels_failed = $failed"

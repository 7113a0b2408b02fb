# ----------------------------------------------------------------------
# logic.tcl  logic bench and reset test on the RTL and netlist
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corerun.tcl]

set folder [file normalize [corerun::setting SIGNOFF_DIR [file join $root build logic bench]]]
file mkdir $folder

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the PATH"
    }
}

set pdk [corerun::setting PDK_ROOT ""]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set rtl [file join $root rtl saulock_sar.sv]
set gates [file join $root build logic saulock_sar_gates.v]
set model [file join $root model saulock_model.sv]
set bench [file join $root tests logic saulock_logic_bench.sv]
set reset [file join $root tests logic saulock_reset_tb.sv]
set params [file join $root model params]

foreach path [list $rtl $model $bench $reset $params [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]] {
    if {![file exists $path]} {
        error "$path is missing"
    }
}
if {![file exists $gates]} {
    error "$gates is missing: make gates builds it"
}
if {[file mtime $rtl] > [file mtime $gates]} {
    error "$gates is older than $rtl: make gates builds it again"
}

set gate_flags {-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.05}
set gate_sources [list $gates [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]

# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

# Compiles one run into the bench folder and returns the compiled file.
proc compile {name flags sources} {
    global folder
    set compiled [file join $folder $name.vvp]
    file delete $compiled
    if {[catch {exec iverilog -g2012 {*}$flags -o $compiled {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    return $compiled
}

# Runs one compiled file from the project root, writes its log, echoes
# its output with its name in front, and returns the output. The prefix
# keeps each run's own figure lines from being read as the bench's. A non-zero
# exit status is an error.
proc run {name compiled arguments} {
    global folder root
    set here [pwd]
    cd $root
    set failed [catch {exec vvp -n $compiled {*}$arguments 2>@1} output]
    cd $here
    set log [open [file join $folder $name.log] w]
    puts $log $output
    close $log
    foreach line [split $output \n] {
        puts "$name: $line"
    }
    if {$failed} {
        error "$name failed: [lindex [split $output \n] end]"
    }
    return $output
}

# The value of the one line "name = N" of a run's output.
proc figure {output name run} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $found] != 2} {
        error "$run: expected one line '$name = N', found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

set arguments [list +params_dir=$params]
set compiled [compile logic_rtl {} [list $bench $model $rtl]]
set failures [figure [run logic_rtl $compiled $arguments] failures logic_rtl]

# reset test, each power-up on both views
set unknowns 0
set rtl_compiled [compile reset_rtl {} [list $reset $model $rtl]]
set gates_compiled [compile reset_gates $gate_flags [list $reset $model {*}$gate_sources]]
foreach power_up {por_en_high por_en_low en_low} {
    set arguments [list +params=[file join $params saulock_tt.txt] +power_up=$power_up]
    foreach view {rtl gates} {
        set name reset_${view}_$power_up
        set compiled [set ${view}_compiled]
        incr unknowns [figure [run $name $compiled $arguments] unknown_outputs $name]
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknowns"

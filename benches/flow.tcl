# ----------------------------------------------------------------------
# flow.tcl  the logic through the stock OpenROAD flow
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corerun.tcl]

set folder [file normalize [corerun::setting SIGNOFF_DIR [file join $root build flow bench]]]
file mkdir $folder

foreach name {FLOW_HOME PDK_ROOT} {
    corerun::setting $name ""
}
foreach tool {make openroad yosys klayout iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the PATH"
    }
}

set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# ----------------------------------------------------------------------
# Stock flow, then the KLayout rule deck
# ----------------------------------------------------------------------

set work [file join $folder orfs]
file delete -force $work
set log [file join $folder flow.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                WORK_HOME=$work NUM_CORES=1 finish drc >& $log}]} {
    set lines [split [exec tail -n 30 $log] \n]
    error "the flow failed (log in $log):\n[join $lines \n]"
}

set results [file join $work results sky130hd saulock_sar base]
set reports [file join $work reports sky130hd saulock_sar base]
set logs    [file join $work logs sky130hd saulock_sar base]

# The value of one metric in a stage's metrics file.
proc metric {file name} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp "\"[string map {: \\:} $name]\": (\[-0-9.eE+\]+)" $text -> value]} {
        error "$file holds no metric $name"
    }
    return $value
}

set route_metrics [file join $logs 5_2_route.json]
set route_drc [metric $route_metrics detailedroute__route__drc_errors]
set antenna_nets [metric $route_metrics detailedroute__antenna__violating__nets]

set final_metrics [file join $logs 6_report.json]
puts [format "routed logic: %d cells (%d sequential), %.0f um2 of cells on a %.0f um2 die" \
    [metric $final_metrics finish__design__instance__count__stdcell] \
    [metric $final_metrics finish__design__instance__count__class:sequential_cell] \
    [metric $final_metrics finish__design__instance__area__stdcell] \
    [metric $final_metrics finish__design__die__area]]

set count_file [file join $reports 6_drc_count.rpt]
if {![file exists $count_file]} {
    error "the KLayout rule check wrote no count ($count_file)"
}
set handle [open $count_file]
set rule_count [string trim [read $handle]]
close $handle
if {![string is integer -strict $rule_count]} {
    error "$count_file holds '$rule_count', not a count"
}

# ----------------------------------------------------------------------
# Activity of one calibration on the routed netlist
# ----------------------------------------------------------------------

set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set compiled [file join $folder activity.vvp]
set vcd [file join $folder calibration.vcd]
exec iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o $compiled \
    [file join $root tests logic saulock_logic_bench.sv] [file join $root model saulock_model.sv] \
    [file join $results 6_final.v] [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] 2>@1
set here [pwd]
cd $root
set failed [catch {exec vvp -n $compiled +activity=$vcd 2>@1} output]
cd $here
puts $output
if {$failed || ![regexp -line {^activity_ns = ([0-9.]+)$} $output -> activity_ns]} {
    error "the activity run of the routed netlist did not reach cal_done"
}

# ----------------------------------------------------------------------
# Slack, rule checks and power, one corner at a time
# ----------------------------------------------------------------------

set setup {}
set hold {}
set electrical 0
dict for {corner library} $corners {
    set report [file join $folder report_$corner.log]
    set env(REPORT_LIB) $library
    set env(REPORT_ODB) [file join $results 6_final.odb]
    set env(REPORT_SDC) [file join $results 6_final.sdc]
    set env(REPORT_SPEF) [file join $results 6_final.spef]
    set env(REPORT_VCD) $vcd
    if {[catch {exec openroad -no_splash -exit [file join $root scripts flow_report.tcl] >& $report}]} {
        error "the $corner report failed (log in $report)"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name {setup_slack_ns hold_slack_ns slew_violations capacitance_violations fanout_violations
                  constraint_warnings power_uw} {
        if {![regexp -line "^$name = (\[-0-9.eE+\]+)\$" $text -> value]} {
            error "$report holds no line '$name = N'"
        }
        dict set figures $name $value
    }
    lappend setup [dict get $figures setup_slack_ns]
    lappend hold [dict get $figures hold_slack_ns]
    foreach name {slew_violations capacitance_violations fanout_violations constraint_warnings} {
        incr electrical [dict get $figures $name]
    }
    set power [dict get $figures power_uw]
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns, %d slew, %d capacitance, %d fanout violations, %d constraint warnings" \
        $corner [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures slew_violations] [dict get $figures capacitance_violations] \
        [dict get $figures fanout_violations] [dict get $figures constraint_warnings]]
    puts [format "logic_power_%s_uw = %.1f" $corner $power]
    puts [format "logic_energy_%s_pj = %.1f" $corner [expr {$power * $activity_ns * 1e-3}]]
}

puts "routing violations $route_drc, antenna nets $antenna_nets, KLayout rule violations $rule_count, timing rule violations $electrical"
puts "violations = [expr {$route_drc + $antenna_nets + $rule_count + $electrical}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]

# ----------------------------------------------------------------------
# flow_report.tcl  slack, rule checks and power of the routed logic
# ----------------------------------------------------------------------
#
# Run by benches/flow.tcl once a corner, with that corner's Liberty alone
# loaded, as sign-off times a block.

set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------
# Slack and rule checks
# ----------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# check_setup returns 1 when it finds nothing to warn of
puts "constraint_warnings = [expr {![check_setup -verbose]}]"
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

# ----------------------------------------------------------------------
# Power over one calibration
# ----------------------------------------------------------------------

read_vcd -scope saulock_logic_bench/model/sar $::env(REPORT_VCD)
report_activity_annotation
report_power -digits 4
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "power_uw = %.4f" [expr {$total * 1e6}]]

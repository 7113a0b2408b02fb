# ----------------------------------------------------------------------
# saulock_sar.sdc  timing constraints of the calibration logic
# ----------------------------------------------------------------------
#
# Two clocks reach the logic. clk is the carrier divided by four, at most
# 928 MHz / 4 (4.31 ns). The count clock is q2, the oscillator divided by
# four, whose falling edge clocks the period counter; 3.5 ns covers the
# top of the bank at the fast corner (1143 MHz / 4).

# q2 is also bit 1 of the count, read as data by a few gates. A clock
# on the port would be traced through those gates, and the tree builder
# then buffers the count's logic as clock nets. The count clock is
# therefore defined on the period counter's clock pins alone.
set count_pins {}
foreach pin [get_pins -of_objects [get_nets q2]] {
    if {[get_property $pin direction] eq "input" && [get_property $pin is_register_clock]} {
        lappend count_pins $pin
    }
}

create_clock -name clk       -period 4.3 [get_ports clk]
create_clock -name count_clk -period 3.5 $count_pins

# The two are unrelated: their edges come within 0.1 ns of each other.
# -allow_paths keeps the crossings timed, each by the bound below in
# place of the clocks' relation. OpenSTA's set_max_delay has no
# -datapath_only; -ignore_clock_latency is its form of it, and hold is
# not checked across the crossing.
set_clock_groups -asynchronous -allow_paths -group clk -group count_clk

# q1 and q2 toggle with the count clock.
set_input_delay 0 -clock count_clk [get_ports {q1 q2}]
set_input_delay 0 -clock count_clk -clock_fall -add_delay [get_ports {q1 q2}]

# The count to its read: the logic reads it two clk periods after win
# has fallen, so 8 ns bounds it with room to spare.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks count_clk] -to [get_clocks clk]

# clr reaches the period counter's clear within one clk period.
set_max_delay 4.3 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks count_clk]

set_false_path -hold -from [get_clocks count_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]       -to [get_clocks count_clk]

# en and por_n clear the reset synchroniser at once and leave it through
# two registers, so their own timing to clk is not a path.
set_input_delay 0 -clock clk [get_ports {en por_n}]
set_false_path -from [get_ports {en por_n}]

# Every output, win and clr to the prescaler among them, settles within
# one clk period of the edge that launched it.
set_output_delay 0 -clock clk [all_outputs]

# 5% on every delay, late and early, at both corners.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# osc, the tank's square wave, reaches only the first flop of a
# two-flop synchroniser, so its setup is timed as if it came from clk and
# its hold is not.
set_input_delay 0 -clock clk [get_ports osc]
set_false_path -hold -from [get_ports osc]

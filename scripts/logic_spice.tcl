#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# logic_spice.tcl  gate netlist of saulock_sar to a SPICE subcircuit
# ----------------------------------------------------------------------
#
# Run from the project root, after scripts/logic_synth.tcl:
#   tclsh scripts/logic_spice.tcl [build/logic/saulock_sar_gates.v [cells/saulock_logic_gates.spice]]

set netlist [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/logic/saulock_sar_gates.v"}]
set output  [expr {[llength $argv] > 1 ? [lindex $argv 1] : "cells/saulock_logic_gates.spice"}]
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# subcircuit ports, and the module port bit behind each output
set inputs  {clk en por_n q1 q2 osc}
set outputs {
    code4    code[4]
    code3    code[3]
    code2    code[2]
    code1    code[1]
    code0    code[0]
    inj_en   inj_en
    rf_en    rf_en
    win      win
    clr      clr
    cal_done cal_done
}
set output_pins {X Y Q Q_N HI LO COUT SUM Z GCLK}

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# Kit cell pin orders
# ----------------------------------------------------------------------

array set pin_order {}
foreach line [split [read_text $library] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [regexp -all -inline {\S+} $pins]
    }
}

# ----------------------------------------------------------------------
# Verilog netlist
# ----------------------------------------------------------------------

set text [read_text $netlist]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

# Tcl takes the greed of a whole expression from its first quantifier, so
# bodies are matched by what they cannot hold instead of by .*?
if {![regexp {module\s+saulock_sar\s*\(([^;]*)\);(.*)\mendmodule} $text -> - body]} {
    fail "$netlist holds no module saulock_sar"
}

# declared widths
array set range {}
foreach {- kind msb lsb names} [regexp -all -inline {\m(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([^;]+);} $body] {
    foreach name [split $names ,] {
        set name [string trim $name]
        if {$msb eq ""} {
            set range($name) {}
        } else {
            set range($name) [list $msb $lsb]
        }
    }
}

# One expression to a list of bits, most significant first.
proc bits {expression} {
    global range
    set expression [string trim $expression]
    if {[regexp {^\{(.*)\}$} $expression -> inner]} {
        set result {}
        foreach part [split $inner ,] {
            lappend result {*}[bits $part]
        }
        return $result
    }
    if {[regexp {^(\d+)'([bh])([0-9a-fA-F]+)$} $expression -> width base digits]} {
        set value [scan $digits [expr {$base eq "h" ? "%llx" : "%llb"}]]
        set result {}
        for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
            lappend result [expr {($value >> $i) & 1 ? "1'b1" : "1'b0"}]
        }
        return $result
    }
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[(\d+)(?::(\d+))?\])?$} $expression -> name high low]} {
        if {![info exists range($name)]} {
            fail "undeclared net $name"
        }
        if {$high eq "" && $range($name) eq ""} {
            return [list $name]
        }
        if {$high eq ""} {
            lassign $range($name) high low
        } elseif {$low eq ""} {
            set low $high
        }
        set step [expr {$high >= $low ? -1 : 1}]
        set result {}
        for {set i $high} {1} {incr i $step} {
            lappend result "$name\[$i\]"
            if {$i == $low} break
        }
        return $result
    }
    fail "cannot read the expression '$expression'"
}

# ----------------------------------------------------------------------
# Nets joined by assign statements
# ----------------------------------------------------------------------

array set parent {}

proc root {bit} {
    global parent
    while {[info exists parent($bit)] && $parent($bit) ne $bit} {
        set bit $parent($bit)
    }
    return $bit
}

proc join_bits {left right} {
    global parent
    set left [root $left]
    set right [root $right]
    if {$left ne $right} {
        set parent($right) $left
    }
}

foreach {- left right} [regexp -all -inline {\massign\s+([^=]+)=([^;]+);} $body] {
    set left_bits [bits $left]
    set right_bits [bits $right]
    if {[llength $left_bits] != [llength $right_bits]} {
        fail "assign of unequal widths: $left = $right"
    }
    foreach a $left_bits b $right_bits {
        join_bits $a $b
    }
}

# ----------------------------------------------------------------------
# Cell instances
# ----------------------------------------------------------------------

set instances {}
set pattern {\m(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(([^;]*)\);}
foreach {- cell name connections} [regexp -all -inline $pattern $body] {
    if {![info exists pin_order($cell)]} {
        fail "$cell is not in $library"
    }
    set pins {}
    foreach {- pin expression} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        set expression_bits [bits $expression]
        if {[llength $expression_bits] != 1} {
            fail "pin $pin of $name is not one bit"
        }
        if {$pin ni $pin_order($cell)} {
            fail "$cell has no pin $pin"
        }
        lappend pins $pin [lindex $expression_bits 0]
    }
    lappend instances [list $cell $name $pins]
}

set other [regexp -all -inline {\m(?!sky130_fd_sc_hd__)([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(\s*\.} $body]
if {[llength $other] > 0} {
    fail "instances of cells outside the kit: [lindex $other 1]"
}
if {[llength $instances] == 0} {
    fail "$netlist holds no kit cells"
}

# ----------------------------------------------------------------------
# SPICE node names
# ----------------------------------------------------------------------

proc clean {name} {
    set name [string trimleft $name \\]
    regsub -all {[^A-Za-z0-9]+} $name _ name
    return [string trim $name _]
}

array set used {vdd 1 vss 1}
foreach port $inputs {
    set used($port) 1
}
foreach {port bit} $outputs {
    set used($port) 1
}

proc unique {name} {
    global used
    if {$name eq "" || [string is digit [string index $name 0]]} {
        set name "n$name"
    }
    set candidate $name
    for {set i 1} {[info exists used($candidate)]} {incr i} {
        set candidate ${name}_$i
    }
    set used($candidate) 1
    return $candidate
}

# Rails and the subcircuit's inputs take their nets first, then the
# module outputs, which feed the output buffers.
array set node {}
set node([root "1'b0"]) vss
set node([root "1'b1"]) vdd
foreach port $inputs {
    set bit [root $port]
    if {[info exists node($bit)]} {
        fail "input $port is tied to $node($bit)"
    }
    set node($bit) $port
}
foreach {port bit} $outputs {
    set bit [root $bit]
    if {![info exists node($bit)]} {
        set node($bit) [unique [clean $bit]_q]
    }
}

proc spice_node {bit} {
    global node
    set bit [root $bit]
    if {![info exists node($bit)]} {
        set node($bit) [unique [clean $bit]]
    }
    return $node($bit)
}

# ----------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------

set ports [concat vdd vss $inputs [dict keys $outputs]]
set lines {}
lappend lines "* ----------------------------------------------------------------------"
lappend lines "* [file tail $output]  saulock_sar as kit cells, generated by scripts/logic_spice.tcl"
lappend lines "* ----------------------------------------------------------------------"
lappend lines ""
lappend lines "* Generated from [file tail $netlist] by scripts/logic_synth.tcl and"
lappend lines "* scripts/logic_spice.tcl. Cell sizes are the choice of synthesis against"
lappend lines "* the tt Liberty. Edit the RTL or the scripts, never this file."
lappend lines ""
lappend lines ".subckt saulock_logic [join $ports]"
lappend lines ""
lappend lines "* logic"

foreach instance $instances {
    lassign $instance cell name pins
    set nodes {}
    foreach pin $pin_order($cell) {
        switch -- $pin {
            VPWR - VPB { lappend nodes vdd }
            VGND - VNB { lappend nodes vss }
            default {
                if {[dict exists $pins $pin]} {
                    lappend nodes [spice_node [dict get $pins $pin]]
                } elseif {$pin in $output_pins} {
                    lappend nodes [unique "[clean $name]_[string tolower $pin]_open"]
                } else {
                    fail "input $pin of $name ($cell) is not connected"
                }
            }
        }
    }
    lappend lines "x[clean $name] [join $nodes] $cell"
}

lappend lines ""
lappend lines "* Output buffers, as in the co-simulated view. Drive 2 gives the"
lappend lines "* bank switches and prescaler gates real edges."
foreach {port bit} $outputs {
    lappend lines [format "x%-8s %-12s vss vss vdd vdd %-8s sky130_fd_sc_hd__buf_2" $port [spice_node $bit] $port]
}
lappend lines ""
lappend lines ".ends saulock_logic"

if {[catch {open $output w} channel]} {
    fail "cannot write $output"
}
puts $channel [join $lines \n]
close $channel
puts "logic_spice: [llength $instances] cells written to $output"

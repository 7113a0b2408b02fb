# ----------------------------------------------------------------------
# merge_fingers.tcl  one device for each set of parallel fingers
# ----------------------------------------------------------------------

# Reads a flat netlist that Magic extracted and writes it again with
# every set of identical MOS fingers in parallel (same model, the same
# four nets with drain and source either way round, and the same w, l and
# junction figures) as one instance with m and mult set to their count.
# m multiplies the current; the kit's models scale their mismatch with
# 1/sqrt(l*w*mult), so a merged set draws the spread of its fingers
# together. A device whose terminals are all on one net (a shorted dummy)
# is left out, because no current can flow in it. Devices that touch a
# net matching one of the keep patterns stay one instance each, and all
# other lines (capacitors, MIM plates, resistors) are copied unchanged.
#
#   tclsh scripts/merge_fingers.tcl IN OUT [KEEP_PATTERN ...]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl IN OUT \[KEEP_PATTERN ...\]"
    exit 2
}
lassign $argv in out
set keep [lrange $argv 2 end]

set file [open $in]
set lines [split [read $file] \n]
close $file
if {[lsearch -regexp $lines {^\+}] >= 0} {
    puts stderr "merge_fingers: $in has continuation lines, which this script does not read"
    exit 1
}

proc kept {nets} {
    global keep
    foreach net $nets {
        foreach pattern $keep {
            if {[string match $pattern $net]} {
                return 1
            }
        }
    }
    return 0
}

# key -> {name d g s b model parameters count}
set groups [dict create]
set order {}
set body {}
set dropped 0
set merged 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match -nocase x* [lindex $words 0]] || ![regexp {^sky130_fd_pr__[np]fet_} $model]} {
        lappend body [list line $line]
        continue
    }
    lassign $words name d g s b
    set values [dict create]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $pair - key value]} {
            puts stderr "merge_fingers: cannot read '$pair' in: $line"
            exit 1
        }
        dict set values $key $value
    }
    if {[dict exists $values m] || [dict exists $values mult]} {
        puts stderr "merge_fingers: $name already has a multiplier"
        exit 1
    }
    if {$d eq $g && $g eq $s && $s eq $b} {
        incr dropped
        continue
    }
    if {[kept [list $d $g $s $b]]} {
        lappend body [list line $line]
        continue
    }
    # drain and source in name order, with their junction figures
    if {[string compare $d $s] > 0} {
        lassign [list $s $d] d s
        foreach {one two} {ad as pd ps} {
            if {[dict exists $values $one] && [dict exists $values $two]} {
                set first [dict get $values $one]
                dict set values $one [dict get $values $two]
                dict set values $two $first
            }
        }
    }
    set parameters [lsort -index 0 [lmap key [dict keys $values] {list $key [dict get $values $key]}]]
    set key [list $d $g $s $b $model $parameters]
    if {[dict exists $groups $key]} {
        dict with groups $key {
            incr count
        }
        incr merged
    } else {
        dict set groups $key [dict create name $name count 1]
        lappend body [list group $key]
    }
}

set output [open $out w]
puts $output "* [file tail $out]: written by scripts/merge_fingers.tcl from [file tail $in];"
puts $output "* $merged fingers merged into their sets, $dropped shorted dummies left out"
foreach item $body {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $output $value
        continue
    }
    lassign $value d g s b model parameters
    set count [dict get $groups $value count]
    set text "[dict get $groups $value name] $d $g $s $b $model"
    foreach pair $parameters {
        append text " [join $pair =]"
    }
    if {$count > 1} {
        append text " m=$count mult=$count"
    }
    puts $output $text
}
close $output

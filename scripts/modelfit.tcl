# ----------------------------------------------------------------------
# modelfit.tcl  code table fit and parameter files of the model
# ----------------------------------------------------------------------

namespace eval modelfit {
    # scalar terms of a parameter file, in the order written
    variable names {lock_pct lock_mv start_ns leak_mv onset_mv threshold_mv slicer_ns}
}

# ----------------------------------------------------------------------
# Code table
# ----------------------------------------------------------------------

# Least-squares fit of 1/f^2 = a + sum of b(bit) over the bits set
# + c (code/31)^2. The bits alone describe a bank that adds one
# capacitance for each bit; on the extracted tank they left 0.35% at
# codes they were not fitted to, and the square term takes up the bow.
# measured is a dict of code to frequency and must hold at least seven
# codes that fix the seven terms. Returns the 32 fitted frequencies,
# code 0 first.
proc modelfit::table {measured} {
    set rows {}
    set targets {}
    dict for {code frequency} $measured {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "code '$code' is not a code of the bank"
        }
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "frequency '$frequency' at code $code is not a frequency"
        }
        set row [list 1.0]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 1.0 : 0.0}]
        }
        lappend row [expr {($code / 31.0) ** 2}]
        lappend rows $row
        lappend targets [expr {1e18 / ($frequency * $frequency)}]
    }
    set terms [solve $rows $targets]
    set fitted {}
    for {set code 0} {$code < 32} {incr code} {
        set inverse [lindex $terms 0]
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($code >> $bit) & 1} {
                set inverse [expr {$inverse + [lindex $terms [expr {$bit + 1}]]}]
            }
        }
        set inverse [expr {$inverse + [lindex $terms 6] * ($code / 31.0) ** 2}]
        if {$inverse <= 0} {
            error "the fit gives no frequency at code $code"
        }
        lappend fitted [expr {1e9 / sqrt($inverse)}]
    }
    return $fitted
}

# Normal equations of an overdetermined linear system, by Gaussian
# elimination with partial pivoting. A singular system is an error.
proc modelfit::solve {rows targets} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] equations for $size unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend line $sum
        lappend matrix $line
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the measured codes do not fix every bit of the table"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# The code whose frequency in table lies nearest target.
proc modelfit::nearest {table target} {
    set best 0
    for {set code 1} {$code < [llength $table]} {incr code} {
        if {abs([lindex $table $code] - $target) < abs([lindex $table $best] - $target)} {
            set best $code
        }
    }
    return $best
}

# ----------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------

# Writes a parameter file of the model: the table and a dict of the
# scalar terms, in the order of modelfit::names.
proc modelfit::write {path heading corner table terms} {
    variable names
    set channel [open $path w]
    foreach line $heading {
        puts $channel "# $line"
    }
    puts $channel [format "%-13s %s" corner $corner]
    set code 0
    foreach frequency $table {
        puts $channel [format "free_hz %2d  %.7e" $code $frequency]
        incr code
    }
    foreach name $names {
        if {![dict exists $terms $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%-13s %.6g" $name [dict get $terms $name]]
    }
    close $channel
}

# Reads a parameter file. Returns {corner table terms}. An unknown line,
# a missing code or term, or a value that is not a number is an error.
proc modelfit::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set corner ""
    set terms [dict create]
    set free [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "free_hz" && [llength $words] == 3} {
            lassign $words - code value
            if {![string is integer -strict $code] || ![string is double -strict $value]} {
                error "$path line $number: '$line' is not a code and a frequency"
            }
            dict set free $code $value
        } elseif {[lindex $words 0] eq "corner" && [llength $words] == 2} {
            set corner [lindex $words 1]
        } elseif {[llength $words] == 2 && [lindex $words 0] in $modelfit::names} {
            if {![string is double -strict [lindex $words 1]]} {
                error "$path line $number: '[lindex $words 1]' is not a number"
            }
            dict set terms [lindex $words 0] [lindex $words 1]
        } else {
            error "$path line $number: '$line' is not a line of a parameter file"
        }
    }
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $free $code]} {
            error "$path holds no frequency for code $code"
        }
        lappend table [dict get $free $code]
    }
    foreach name $modelfit::names {
        if {![dict exists $terms $name]} {
            error "$path holds no $name"
        }
    }
    if {$corner eq ""} {
        error "$path names no corner"
    }
    return [list $corner $table $terms]
}

# ----------------------------------------------------------------------
# Channel judgement
# ----------------------------------------------------------------------

# A channel of the sweep passes when cal_done rose, the free-running
# error of the chosen code is within limit % and the model locked with
# no slip. figures is the dict of lockmeas::figures, or "" when the
# measurement found no hold window. Returns {passed error_pct reason}.
proc modelfit::channel {table code fin figures limit} {
    if {$code eq "" || ![string is integer -strict $code] || $code < 0 || $code > 31} {
        return [list 0 nan "no code"]
    }
    set error_pct [expr {100.0 * ([lindex $table $code] / $fin - 1.0)}]
    if {abs($error_pct) > $limit} {
        return [list 0 $error_pct "free-running error outside $limit%"]
    }
    if {$figures eq ""} {
        return [list 0 $error_pct "no lock"]
    }
    if {[dict get $figures locked_at] eq "" || [dict get $figures slips] != 0} {
        return [list 0 $error_pct "no lock"]
    }
    return [list 1 $error_pct ""]
}

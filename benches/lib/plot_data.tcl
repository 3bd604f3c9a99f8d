# Points of the datasheet plots, from the logs of the runs that make them

namespace eval plot_data {
    namespace export read_case transfer residue inl_curve
}

proc plot_data::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# the charge (pC) of each pulse of a .case file, by period
proc plot_data::read_case {path} {
    if {![file readable $path]} {
        error "no case at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set charges [dict create]
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*} $line ""]]
        if {[lindex $line 0] ne "pulse"} {
            continue
        }
        lassign $line - period charge
        if {![string is integer -strict $period] || ![string is double -strict $charge]} {
            error "$path: cannot read '$line'"
        }
        dict set charges $period $charge
    }
    if {[dict size $charges] == 0} {
        error "$path: no pulse"
    }
    return $charges
}

# Held output of each period of a half against the charge it integrated: its own pulse and the share
# (tail) of the pulse of the period before, which fell in the other half. Rows of {charge out}, by charge.
proc plot_data::transfer {figures charges periods tail} {
    plot_data::number $tail "tail share"
    if {$tail < 0 || $tail >= 0.5} {
        error "tail share $tail is outside 0 to 0.5"
    }
    set rows {}
    foreach period $periods {
        if {![dict exists $figures out_$period]} {
            error "figure out_$period is missing"
        }
        set own [expr {[dict exists $charges $period] ? [dict get $charges $period] : 0.0}]
        set before [expr {[dict exists $charges [expr {$period - 1}]] ? [dict get $charges [expr {$period - 1}]] : 0.0}]
        lappend rows [list [expr {$own + $tail * $before}] [plot_data::number [dict get $figures out_$period] out_$period]]
    }
    if {[llength $rows] < 2} {
        error "[llength $rows] periods, at least two are needed"
    }
    return [lsort -real -index 0 [lsort -real -index 1 $rows]]
}

# Held samples of the count periods after a pulse, each less the mean of the idle samples of its own half
# (the parity of its period), in % of the 2 V full scale. Rows of {k pct}; odd k are the other half's.
proc plot_data::residue {figures pulse idle count} {
    foreach parity {0 1} {
        set values {}
        foreach period $idle {
            if {$period % 2 != $parity} {
                continue
            }
            if {![dict exists $figures sample_$period]} {
                error "figure sample_$period is missing"
            }
            lappend values [plot_data::number [dict get $figures sample_$period] sample_$period]
        }
        if {[llength $values] == 0} {
            error "no idle period of parity $parity for its pedestal"
        }
        set pedestal($parity) [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    set rows {}
    for {set k 1} {$k <= $count} {incr k} {
        set period [expr {$pulse + $k}]
        if {![dict exists $figures sample_$period]} {
            error "figure sample_$period is missing"
        }
        set sample [plot_data::number [dict get $figures sample_$period] sample_$period]
        lappend rows [list $k [expr {100.0 * ($sample - $pedestal([expr {$period % 2}])) / 2.0}]]
    }
    return $rows
}

# "curve HALF CHARGE DEVIATION" lines of inl_sweep +curve, as a dict of rows {charge pct} by half
proc plot_data::inl_curve {text} {
    set curve [dict create a {} b {}]
    foreach line [split $text \n] {
        if {![string match curve* $line]} {
            continue
        }
        if {![regexp {^curve ([ab]) (\S+) (\S+)$} $line -> half charge deviation]} {
            error "cannot read '$line'"
        }
        dict lappend curve $half [list [plot_data::number $charge charge] [plot_data::number $deviation deviation]]
    }
    set sizes [lmap half {a b} {llength [dict get $curve $half]}]
    if {[lindex $sizes 0] < 2 || [lindex $sizes 0] != [lindex $sizes 1]} {
        error "the curve has [join $sizes { and }] points in halves A and B"
    }
    return $curve
}

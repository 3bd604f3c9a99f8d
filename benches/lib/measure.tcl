# Figures derived from the samples that a deck prints

namespace eval measure {
    namespace export read_figures line_fit max_deviation worst_magnitude settle_index require trim_code three_sigma read_text write_text flatten
}

# "name = value" lines of an ngspice log, as a dict
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        # a measure may add where it found its value (at=, from= to=)
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:at|from|to)\s*=.*)?\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$name is not a number in $path: $value"
        }
        dict set found $name $value
    }
    return $found
}

# the values of the named figures, failing on any that is absent
proc measure::require {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# least-squares line y = slope x + intercept
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line_fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 2} {
        error "line_fit: needs two points or more"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "line_fit: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# largest distance of a point from the line, with its sign
proc measure::max_deviation {xs ys slope intercept} {
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        error "max_deviation: needs equal, non-empty lists"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {$y - ($slope * $x + $intercept)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# the value of largest magnitude, sign kept
proc measure::worst_magnitude {values} {
    if {[llength $values] == 0} {
        error "worst_magnitude: no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "worst_magnitude: $value is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# index of the first sample after which every sample stays within band of final
proc measure::settle_index {samples final band} {
    if {[llength $samples] == 0} {
        error "settle_index: no samples"
    }
    foreach value [list {*}$samples $final $band] {
        if {![string is double -strict $value]} {
            error "settle_index: $value is not a number"
        }
    }
    set index [llength $samples]
    for {set k [expr {[llength $samples] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $samples $k] - $final) > $band} {
            break
        }
        set index $k
    }
    return $index
}

# trim code that brings a gain measured at a code (3 unless given) nearest to nominal; C_F is 0.76 + 0.065 code
# of nominal
proc measure::trim_code {gain nominal {measured 3}} {
    foreach value [list $gain $nominal] {
        if {![string is double -strict $value] || $value <= 0} {
            error "trim_code: $value is not a positive gain"
        }
    }
    if {![string is integer -strict $measured] || $measured < 0 || $measured > 7} {
        error "trim_code: $measured is not a code of the bank"
    }
    set wanted [expr {(0.76 + 0.065 * $measured) * $gain / $nominal}]
    set code [expr {int(floor(($wanted - 0.76) / 0.065 + 0.5))}]
    return [expr {max(0, min(7, $code))}]
}

# mean and three times the sample standard deviation
proc measure::three_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "three_sigma: $count value(s), at least two are needed"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "three_sigma: $value is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {3.0 * sqrt($squares / ($count - 1))}]]
}

# whole text files, for the scripts that edit decks and netlists
proc measure::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck's lines with the project's own .include files read in, $ROOT replaced and the .end line dropped
proc measure::flatten {path root} {
    set text [string map [list {$ROOT} $root] [measure::read_text $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?} $line -> name] && [string match $root/* $name]} {
            lappend lines "* from [string range $name [string length $root/] end]"
            lappend lines {*}[measure::flatten $name $root]
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# pedestal difference in mV of half A, as the mean of its samples either side, against half B between them
proc measure::pedestal_difference {a_before b a_after} {
    foreach value [list $a_before $b $a_after] {
        if {![string is double -strict $value]} {
            error "pedestal_difference: '$value' is not a number"
        }
    }
    return [expr {1000 * (($a_before + $a_after) / 2.0 - $b)}]
}

# deck lines with a copy of subcircuit integrator, named integrator_shifted, that puts a source of VOLTS in
# series with its ota's first input, and with instance INSTANCE switched to that copy
proc measure::shift_ota {lines instance volts} {
    set first [lsearch -regexp $lines {^\.subckt integrator\s}]
    set last [lsearch -regexp $lines {^\.ends integrator\s*$}]
    if {$first < 0 || $last < $first} {
        error "shift_ota: no subcircuit integrator"
    }
    set copy {}
    set found 0
    foreach line [lrange $lines $first $last] {
        if {[regexp {^(Xota\s+\S+\s+\S+\s+)(\S+)(\s.*)$} $line -> head input tail]} {
            lappend copy "Vshift ${input}_SHIFTED $input dc $volts" "$head${input}_SHIFTED$tail"
            incr found
        } else {
            lappend copy $line
        }
    }
    if {$found != 1} {
        error "shift_ota: $found ota instances in integrator"
    }
    lset copy 0 [regsub {^\.subckt integrator\s} [lindex $copy 0] {.subckt integrator_shifted }]
    lset copy end ".ends integrator_shifted"
    set target [lsearch -regexp $lines "(?i)^$instance\\s.*\\sintegrator\\s*$"]
    if {$target < 0} {
        error "shift_ota: no instance $instance of integrator"
    }
    set result $lines
    lset result $target [regsub {integrator\s*$} [lindex $lines $target] integrator_shifted]
    return [linsert $result [expr {$last + 1}] {*}$copy]
}

# gain in V/pC of each half at mid-scale, from its pulse sample and its pedestal
proc measure::mid_gains {a_pulse a_ped b_pulse b_ped charge} {
    foreach value [list $a_pulse $a_ped $b_pulse $b_ped $charge] {
        if {![string is double -strict $value]} {
            error "mid_gains: '$value' is not a number"
        }
    }
    if {$charge <= 0} {
        error "mid_gains: charge $charge pC is not positive"
    }
    return [list [expr {($a_pulse - $a_ped) / $charge}] [expr {($b_pulse - $b_ped) / $charge}]]
}

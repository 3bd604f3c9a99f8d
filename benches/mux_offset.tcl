#!/usr/bin/env tclsh
# Spread of the mux's half-A-minus-half-B output difference over mismatch runs, one log a run
source [file join [file dirname [info script]] lib measure.tcl]

proc three_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "three_sigma: $count value(s), at least two are needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {3.0 * sqrt($squares / ($count - 1))}]]
}

set offsets {}
foreach path $argv {
    lappend offsets {*}[measure::require [measure::read_figures $path] offset_mv]
}
lassign [three_sigma $offsets] mean spread
puts "samples = [llength $offsets]"
puts [format "offset_mean_mv = %.4g" $mean]
puts [format "offset_3sigma_mv = %.4g" $spread]

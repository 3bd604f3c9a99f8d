#!/usr/bin/env tclsh
# Spread of the mux's half-A-minus-half-B output difference over mismatch runs, one log a run
source [file join [file dirname [info script]] lib measure.tcl]

set offsets {}
foreach path $argv {
    lappend offsets {*}[measure::require [measure::read_figures $path] offset_mv]
}
lassign [measure::three_sigma $offsets] mean spread
puts "samples = [llength $offsets]"
puts [format "offset_mean_mv = %.4g" $mean]
puts [format "offset_3sigma_mv = %.4g" $spread]

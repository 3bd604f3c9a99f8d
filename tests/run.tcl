#!/usr/bin/env tclsh
# Runs every tests/*/*.test file and sums their counts; exits 1 on any failure or unreadable result
set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set broken {}
foreach path [lsort [glob -directory [file join $root tests] */*.test]] {
    set name [file join {*}[lrange [file split $path] end-1 end]]
    if {[catch {exec tclsh $path 2>@1} output]} {
        # tcltest reports failures on stdout; a non-zero exit alone is a broken file
        set output $::errorInfo
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        puts "$name: no result line\n$output"
        continue
    }
    puts [format "%-28s %3d passed, %d failed" $name $pass $fail]
    if {$fail > 0 || $skip > 0} {
        puts $output
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
incr failed [llength $broken]
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]

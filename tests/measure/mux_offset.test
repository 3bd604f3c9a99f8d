# Tests of the mux offset spread on logs with known answers
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]

# one log a value, then the script's figures
proc spread {texts} {
    global root
    set folder [file join [temporaryDirectory] mux_offset_[clock clicks]]
    file mkdir $folder
    set paths {}
    foreach text $texts {
        set path [file join $folder seed_[llength $paths].log]
        set channel [open $path w]
        puts $channel $text
        close $channel
        lappend paths $path
    }
    set found [dict create]
    foreach line [split [exec tclsh [file join $root benches mux_offset.tcl] {*}$paths 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc logs {values} {
    lmap value $values { string cat "out_a_mv = 1.0\noffset_mv = $value" }
}

test spread-known {2, 4, 4, 4, 5, 5, 7, 9 have a mean of 5 and a sample sigma of 2.138} -body {
    set found [spread [logs {2 4 4 4 5 5 7 9}]]
    list [dict get $found samples] [dict get $found offset_mean_mv] [dict get $found offset_3sigma_mv]
} -result {8 5 6.414}

test spread-sign {the spread of negated values is the same, and a doubled spread is seen} -body {
    set low [dict get [spread [logs {-1 1 -1 1}]] offset_3sigma_mv]
    set high [dict get [spread [logs {-2 2 -2 2}]] offset_3sigma_mv]
    list $low $high
} -result {3.464 6.928}

test spread-missing {a log without the figure fails} -body {
    spread [list "offset_mv = 1.0" "out_a_mv = 2.0"]
} -returnCodes error -match glob -result {*offset_mv is missing*}

test spread-garbled {a garbled figure fails} -body {
    spread [list "offset_mv = 1.0" "offset_mv = 2.e"]
} -returnCodes error -match glob -result {*not a number*}

test spread-one {a single run has no spread} -body {
    spread [logs {1.5}]
} -returnCodes error -match glob -result {*at least two*}

test spread-no-log {a run that left no log fails} -body {
    exec tclsh [file join $root benches mux_offset.tcl] [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {*no log*}

cleanupTests
file delete -force $scratch_root

# Tests of the further runs of a deck that stops in the solver at trapezoidal integration
package require tcltest
namespace import tcltest::*
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set lib [file normalize [file join [file dirname [info script]] .. .. benches lib]]
source [file join $lib measure.tcl]
source [file join $lib decks.tcl]

set trap_deck "* deck\n.control\nset num_threads=1\nset xtrtol=5\noption method=trap\noption rshunt=1e9\ntran 1n 380n\n.endc\n.end\n"

test next-setting-damps-first {a plain trap deck goes to damped trap, nothing else changes} -body {
    lassign [next_setting $trap_deck] setting text
    list $setting [regexp -line {^option method=trap xmu=0\.45$} $text] [regexp -line {^set xtrtol=5$} $text] \
        [string equal [string map {" xmu=0.45" ""} $text] $trap_deck]
} -result {{damped trapezoidal integration (xmu=0.45)} 1 1 1}

test next-setting-then-gear {a damped trap deck goes to gear at xtrtol 3} -body {
    lassign [next_setting [lindex [next_setting $trap_deck] 1]] setting text
    list $setting [regexp -line {^option method=gear$} $text] [regexp -line {^set xtrtol=3$} $text] \
        [regexp {trap|xmu|xtrtol=5} $text]
} -result {{gear at xtrtol 3} 1 1 0}

test next-setting-ends-at-gear {a deck already at gear has no next setting} -body {
    next_setting [string map {method=trap method=gear} $trap_deck]
} -returnCodes error -match glob -result {*trapezoidal integration exactly once*}

test next-setting-one-tolerance {a damped deck with two xtrtol lines fails} -body {
    next_setting [string map {"set xtrtol=5" "set xtrtol=5\nset xtrtol=4" "method=trap" "method=trap xmu=0.45"} $trap_deck]
} -returnCodes error -match glob -result {*xtrtol exactly once*}

# a stand-in for ngspice that stops at plain trap, at damped trap where asked, and at gear where asked
proc fake_run {stop_damped stop_gear} {
    global lib trap_deck
    set folder [makeDirectory run_[incr ::runs]]
    set bin [makeDirectory bin_$::runs]
    set fake [file join $bin ngspice]
    set out [open $fake w]
    puts $out "#!/bin/sh\nstop() { echo 'doAnalyses: TRAN:  Timestep too small; time = 8.8e-08'; exit 1; }\n\
        if grep -q 'method=trap\$' \"\$2\"; then stop; fi\n\
        if grep -q xmu \"\$2\" && \[ -n \"$stop_damped\" \]; then stop; fi\n\
        if grep -q method=gear \"\$2\" && \[ -n \"$stop_gear\" \]; then stop; fi\necho 'x = 1.5'"
    close $out
    file attributes $fake -permissions 0755
    measure::write_text [file join $folder deck.sp] $trap_deck
    set script [file join $folder run.tcl]
    measure::write_text $script [join [list \
        "source [file join $lib measure.tcl]" "source [file join $lib decks.tcl]" \
        "set folder $folder" "set parallel 1" "cd $folder" "simulate deck" "puts done"] \n]
    set status [catch {exec env PATH=$bin:$::env(PATH) tclsh $script 2>@1} output]
    return [list $status $output $folder]
}

test fallback-damped-runs {a trap stop runs the deck damped, and keeps the first log} -body {
    lassign [fake_run "" ""] status output folder
    list $status [string match *done* $output] [string match {*kept as deck.1.log*run again with damped*} $output] \
        [file exists [file join $folder deck.1.log]] [file exists [file join $folder deck.2.log]] \
        [string trim [measure::read_text [file join $folder deck.log]]] \
        [regexp -line {xmu=0\.45$} [measure::read_text [file join $folder deck.sp]]]
} -result {0 1 1 1 0 {x = 1.5} 1}

test fallback-gear-runs {a second stop runs the deck at gear} -body {
    lassign [fake_run yes ""] status output folder
    list $status [string match *done* $output] [string match {*deck.2.log*with gear at xtrtol 3*} $output] \
        [string trim [measure::read_text [file join $folder deck.log]]] \
        [regexp -line {^option method=gear$} [measure::read_text [file join $folder deck.sp]]]
} -result {0 1 1 {x = 1.5} 1}

test fallback-third-stop-fails {a stop at gear too fails the bench} -body {
    lassign [fake_run yes yes] status output folder
    list $status [string match *done* $output] [string match {*deck: ngspice failed*} $output]
} -result {1 0 1}

cleanupTests
file delete -force $scratch_root

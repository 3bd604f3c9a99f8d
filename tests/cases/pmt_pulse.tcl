#!/usr/bin/env tclsh
# Writes the photomultiplier current of a case as an ngspice PWL source.
# usage: tclsh tests/cases/pmt_pulse.tcl tests/cases/NAME.case  (writes tests/cases/NAME.pwl.sp)
# A pulse starts delay (default 2 ns) after the start of its period, t0 + 25 ns x its index.

set period 25e-9
set delay 2e-9
set rise 2e-9
set step 0.25e-9
set first_share 0.85

# decay constant that puts first_share of the charge in the pulse's own period
proc share {tau} {
    global period delay rise
    set in_first [expr {$rise / 2 + $tau * (1 - exp(-($period - $delay - $rise) / $tau))}]
    set in_both [expr {$rise / 2 + $tau * (1 - exp(-(2 * $period - $delay - $rise) / $tau))}]
    return [expr {$in_first / $in_both}]
}

# one pulse whose charge inside its own period is charge (C), at t from its start;
# a confined pulse is cut at the end of its own period
proc pulse_current {charge t confined} {
    global period delay rise tau
    set peak [expr {$charge / ($rise / 2 + $tau * (1 - exp(-($period - $delay - $rise) / $tau)))}]
    set end [expr {($confined ? 1 : 2) * $period - $delay}]
    if {$t <= 0 || $t >= $end} {
        return 0.0
    }
    if {$t < $rise} {
        return [expr {$peak * $t / $rise}]
    }
    return [expr {$peak * exp(-($t - $rise) / $tau)}]
}

# gaussian from a seeded uniform source
proc gaussian {} {
    set u1 [expr {max(rand(), 1e-12)}]
    set u2 [expr {rand()}]
    return [expr {sqrt(-2 * log($u1)) * cos(2 * 3.141592653589793 * $u2)}]
}

set case_path [lindex $argv 0]
if {$case_path eq "" || ![file readable $case_path]} {
    puts stderr "usage: pmt_pulse.tcl CASE (a readable .case file)"
    exit 2
}
set t0 ""
set stop ""
set seed 1
set noise 0.0
set pulses {}
set channel [open $case_path r]
foreach line [split [read $channel] \n] {
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} continue
    switch -- [lindex $line 0] {
        t0 { set t0 [expr {[lindex $line 1] * 1e-9}] }
        stop { set stop [expr {[lindex $line 1] * 1e-9}] }
        seed { set seed [lindex $line 1] }
        noise { set noise [lindex $line 1] }
        delay {
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]] || [lindex $line 1] < 0 || [lindex $line 1] >= 20} {
                puts stderr "$case_path: cannot read '$line'"
                exit 2
            }
            set delay [expr {[lindex $line 1] * 1e-9}]
        }
        pulse {
            set confined [expr {[lindex $line 3] eq "confined"}]
            if {[llength $line] < 3 || ![string is double -strict [lindex $line 2]] || ([llength $line] == 4 && !$confined)} {
                puts stderr "$case_path: cannot read '$line'"
                exit 2
            }
            lappend pulses [lindex $line 1] [expr {[lindex $line 2] * 1e-12}] $confined
        }
        default {
            puts stderr "$case_path: cannot read '$line'"
            exit 2
        }
    }
}
close $channel
if {$t0 eq "" || $stop eq ""} {
    puts stderr "$case_path: needs t0 and stop"
    exit 2
}
expr {srand($seed)}

# the decay follows the delay, which a case may set
set low 5e-9
set high 30e-9
for {set k 0} {$k < 60} {incr k} {
    set tau [expr {($low + $high) / 2}]
    if {[share $tau] > $first_share} {
        set low $tau
    } else {
        set high $tau
    }
}
set tau [expr {($low + $high) / 2}]

# The points lie on a grid through t0 + delay, where every pulse starts, so a pulse off the 0.25 ns grid keeps
# its own rise. Times are printed to 1 ps, because four decimals rounded them to 0.1 ns after 1 us.
set name [file rootname [file tail $case_path]]
set phase [expr {fmod(round(($t0 + $delay) * 1e15), round($step * 1e15)) * 1e-15}]
set points {}
if {$phase > 0} {
    lappend points [format %.6e 0.0] [format %.6e 0.0]
}
set steps [expr {int(floor(($stop - $phase) / $step + 1e-6))}]
set last_zero [expr {$phase > 0}]
for {set k 0} {$k <= $steps} {incr k} {
    set t [expr {$phase + $k * $step}]
    set current 0.0
    foreach {index charge confined} $pulses {
        set start [expr {$t0 + $index * $period + $delay}]
        set current [expr {$current + [pulse_current $charge [expr {$t - $start}] $confined]}]
    }
    if {$noise > 0} {
        set current [expr {$current + $noise * [gaussian]}]
    }
    # runs of zero current need only their ends
    set zero [expr {$current == 0.0}]
    if {$zero && $last_zero && $k < $steps} {
        set held [list [format %.6e $t] 0]
        continue
    }
    if {[info exists held]} {
        lappend points {*}$held
        unset held
    }
    lappend points [format %.6e $t] [format %.6e $current]
    set last_zero $zero
}

set out [open [file join [file dirname $case_path] $name.pwl.sp] w]
puts $out "* photomultiplier current of case $name, written by tests/cases/pmt_pulse.tcl; do not edit"
puts $out "* decay [format %.3f [expr {$tau * 1e9}]] ns, [expr {round($first_share * 100)}]% of each pulse in its own period, seed $seed"
puts $out ".subckt pmt_$name plus minus"
puts -nonewline $out "ipmt minus plus pwl("
set column 0
foreach {t i} $points {
    if {$column % 4 == 0} {
        puts -nonewline $out "\n+ "
    }
    puts -nonewline $out "$t $i "
    incr column
}
puts $out ")"
puts $out ".ends"
close $out

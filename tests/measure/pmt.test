# Tests of the photomultiplier case writer: charge per period of known pulses
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]
set writer [file join $root tests cases pmt_pulse.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]
set scratch [file join [temporaryDirectory] pmt_cases]
file mkdir $scratch

# charge of the PWL between two times, by trapezoids
proc charge_between {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp {pwl\((.*)\)} [string map {\n+ " "} $text] -> body
    set points [string map {\n " "} $body]
    set total 0.0
    set previous {}
    foreach {t i} $points {
        if {$previous ne {}} {
            lassign $previous t1 i1
            set a [expr {max($t1, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set slope [expr {($i - $i1) / ($t - $t1)}]
                set ia [expr {$i1 + $slope * ($a - $t1)}]
                set ib [expr {$i1 + $slope * ($b - $t1)}]
                set total [expr {$total + ($ia + $ib) / 2 * ($b - $a)}]
            }
        }
        set previous [list $t $i]
    }
    return $total
}

proc write_case {name text} {
    global scratch writer
    set path [file join $scratch $name.case]
    set channel [open $path w]
    puts $channel $text
    close $channel
    exec tclsh $writer $path
    return [file join $scratch $name.pwl.sp]
}

test pmt-own-period {a 17 pC pulse puts 17 pC in its own period and 3 pC in the next} -body {
    set path [write_case full "t0 30\nstop 140\npulse 0 17"]
    set own [charge_between $path 30e-9 55e-9]
    set next [charge_between $path 55e-9 80e-9]
    list [expr {abs($own / 17e-12 - 1) < 0.003}] [expr {abs($next / ($own / 0.85 * 0.15) - 1) < 0.02}]
} -result {1 1}

test pmt-half-charge {half the charge gives half the current, not twice} -body {
    set full [charge_between [write_case one "t0 30\nstop 80\npulse 0 8.5"] 30e-9 55e-9]
    expr {abs($full / 8.5e-12 - 1) < 0.003}
} -result 1

test pmt-sign {the pulse current is positive into plus} -body {
    set path [write_case sign "t0 30\nstop 80\npulse 0 8.5"]
    expr {[charge_between $path 30e-9 80e-9] > 0}
} -result 1

test pmt-confined {a confined pulse leaves nothing in the next period} -body {
    set path [write_case cut "t0 30\nstop 140\npulse 0 17 confined"]
    list [expr {abs([charge_between $path 30e-9 55e-9] / 17e-12 - 1) < 0.003}] [expr {[charge_between $path 55.3e-9 140e-9] == 0}]
} -result {1 1}

test pmt-delay {with delay 0 a pulse starts at its period's start, off the 0.25 ns grid, and keeps 85% there} -body {
    set path [write_case window "t0 31.49\ndelay 0\nstop 140\npulse 0 17"]
    set own [charge_between $path 31.49e-9 56.49e-9]
    set next [charge_between $path 56.49e-9 81.49e-9]
    list [expr {abs($own / 17e-12 - 1) < 0.003}] [expr {abs($next / 3e-12 - 1) < 0.02}] \
        [expr {abs([charge_between $path 0 31.49e-9]) < 1e-18}] [expr {[charge_between $path 31.49e-9 31.74e-9] > 0}]
} -result {1 1 1 1}

test pmt-delay-default {the default delay of 2 ns leaves the first 2 ns of the period empty} -body {
    set path [write_case late "t0 30\nstop 140\npulse 0 17"]
    list [expr {[charge_between $path 30e-9 32e-9] == 0}] [expr {[charge_between $path 32e-9 32.5e-9] > 0}]
} -result {1 1}

test pmt-after-microsecond {a pulse after 1 us keeps its charge to 0.02%} -body {
    # four-digit times once moved such a pulse's charge by up to 0.13%
    set path [write_case far "t0 130\nstop 1200\npulse 38 10.2"]
    expr {abs([charge_between $path 1080e-9 1105e-9] / 10.2e-12 - 1) < 2e-4}
} -result 1

test pmt-delay-garbled {a negative or garbled delay is refused} -body {
    list [catch {write_case minus "t0 30\ndelay -1\nstop 80\npulse 0 8.5"} first] [string match *cannot\ read* $first] \
        [catch {write_case word "t0 30\ndelay soon\nstop 80\npulse 0 8.5"} second] [string match *cannot\ read* $second]
} -result {1 1 1 1}

test pmt-garbled {a garbled line is refused} -body {
    write_case bad "t0 30\nstop 80\npulse 0 lots"
} -returnCodes error -match glob -result {*cannot read*}

test pmt-missing {a missing case is refused} -body {
    exec tclsh $writer [file join $scratch absent.case]
} -returnCodes error -match glob -result {*usage*}

test pmt-direction {the source drives its current out of minus and into plus} -body {
    # ngspice's I n1 n2 pushes current from n1 through the source into n2
    set channel [open [write_case direction "t0 30\nstop 80\npulse 0 8.5"] r]
    set text [read $channel]
    close $channel
    regexp -line {^i\S*\s+(\S+)\s+(\S+)\s+pwl} $text -> from to
    list $from $to
} -result {minus plus}

test pmt-direction-simulated {the written pulse lifts plus above minus across 50 ohm} -constraints ngspice -body {
    set pwl [write_case lift "t0 30\nstop 80\npulse 0 8.5"]
    set deck [file join $scratch lift.sp]
    set channel [open $deck w]
    puts $channel "* direction of the photomultiplier current\n.include $pwl\nxpmt p m pmt_lift\nrp p 0 25\nrm m 0 25"
    puts $channel ".control\ntran 0.1n 60n\nmeas tran peak max v(p)\nmeas tran dip min v(m)\n.endc\n.end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    regexp -line {^peak\s*=\s*(\S+)} $log -> peak
    regexp -line {^dip\s*=\s*(\S+)} $log -> dip
    list [expr {$peak > 0.005}] [expr {$dip < -0.005}]
} -result {1 1}

cleanupTests

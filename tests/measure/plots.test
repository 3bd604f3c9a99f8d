# Tests of the datasheet plots' points on logs with known answers
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib plot_data.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_rows {rows expected} {
    if {[llength $rows] != [llength $expected]} {
        return 0
    }
    foreach row $rows want $expected {
        foreach value $row wanted $want {
            if {![near $value $wanted 1e-9]} {
                return 0
            }
        }
    }
    return 1
}

# case files
test plots-case {pulses by period, comments and other lines left out} -body {
    set path [makeFile "# two pulses\nt0 130\nstop 300\npulse 8 17\npulse 9 6.8  # tail next\n" sweep.case]
    plot_data::read_case $path
} -result {8 17 9 6.8}

test plots-case-garbled {a pulse line without a number fails} -body {
    plot_data::read_case [makeFile "t0 130\npulse 8 lots\n" garbled.case]
} -returnCodes error -match glob -result {*cannot read 'pulse 8 lots'*}

test plots-case-missing {a missing case fails} -body {
    plot_data::read_case [file join [temporaryDirectory] absent.case]
} -returnCodes error -match glob -result {no case at*}

# transfer: period 9 takes 6.8 pC and 0.15 of the 17 pC of period 8, so 9.35 pC
set hold {out_7 -0.86 out_9 0.07 out_11 0.9}
test plots-transfer {own charge plus the tail share of the period before, sorted by charge} -body {
    near_rows [plot_data::transfer $hold {8 17 9 6.8 11 4} {11 9 7} 0.15] {{0.0 -0.86} {4.0 0.9} {9.35 0.07}}
} -result 1

test plots-transfer-order {the rows do not depend on the order of the periods} -body {
    string equal [plot_data::transfer $hold {8 17 9 6.8} {7 9 11} 0.15] [plot_data::transfer $hold {8 17 9 6.8} {11 7 9} 0.15]
} -result 1

test plots-transfer-missing {a period without its held output fails} -body {
    plot_data::transfer $hold {} {7 9 13} 0.15
} -returnCodes error -match glob -result {*out_13 is missing*}

test plots-transfer-garbled {a garbled held output fails} -body {
    plot_data::transfer {out_7 -0.86 out_9 nan?} {} {7 9} 0.15
} -returnCodes error -match glob -result {*not a number*}

test plots-transfer-tail {a tail share that is not a small fraction fails} -body {
    list [catch {plot_data::transfer $hold {} {7 9} 0.7}] [catch {plot_data::transfer $hold {} {7 9} -0.1}] \
        [catch {plot_data::transfer $hold {} {7 9} x}]
} -result {1 1 1}

# residue: pedestals -0.87 V (even periods) and -0.80 V (odd); +7 mV is +0.35 % of 2 V, -4 mV is -0.2 %
set samples {sample_2 -0.86 sample_4 -0.88 sample_3 -0.80 sample_7 -0.804 sample_8 -0.863 sample_9 -0.80 sample_10 -0.87}
test plots-residue {samples after the pulse less their own half's idle pedestal, in % of 2 V, with their sign} -body {
    near_rows [plot_data::residue $samples 6 {2 3 4} 4] {{1 -0.2} {2 0.35} {3 0.0} {4 0.0}}
} -result 1

test plots-residue-pulse-b {a pulse in an odd period takes the pedestals the other way round} -body {
    near_rows [plot_data::residue $samples 7 {4 3 2} 3] {{1 0.35} {2 0.0} {3 0.0}}
} -result 1

test plots-residue-missing {a missing sample after the pulse fails} -body {
    plot_data::residue $samples 6 {2 3 4} 5
} -returnCodes error -match glob -result {*sample_11 is missing*}

test plots-residue-idle {a missing idle sample fails, and so does a half without an idle period} -body {
    list [catch {plot_data::residue $samples 6 {0 3} 1} message] $message [catch {plot_data::residue $samples 6 {2 4} 1} message] $message
} -result {1 {figure sample_0 is missing} 1 {no idle period of parity 1 for its pedestal}}

test plots-residue-garbled {a garbled sample fails} -body {
    plot_data::residue {sample_2 -0.86 sample_3 -0.8 sample_7 high} 6 {2 3} 1
} -returnCodes error -match glob -result {*not a number*}

# INL curve
test plots-curve {curve lines by half, other lines left out} -body {
    plot_data::inl_curve "inl_pct = 0.5\ncurve a 0.000000 0.000000\ncurve b 0.000000 -0.010000\ncurve a 10.000000 0.500000\ncurve b 10.000000 -0.500000"
} -result {a {{0.000000 0.000000} {10.000000 0.500000}} b {{0.000000 -0.010000} {10.000000 -0.500000}}}

test plots-curve-none {an output without the curve fails} -body {
    plot_data::inl_curve "inl_pct = 0.5\nmidscale_a_v = -0.35"
} -returnCodes error -match glob -result {*0 and 0 points*}

test plots-curve-uneven {halves of unequal length fail, in either order} -body {
    list [catch {plot_data::inl_curve "curve a 0 0\ncurve a 1 0\ncurve b 0 0"}] \
        [catch {plot_data::inl_curve "curve b 0 0\ncurve b 1 0\ncurve a 0 0"}]
} -result {1 1}

test plots-curve-garbled {a garbled curve line fails} -body {
    list [catch {plot_data::inl_curve "curve a 0 0\ncurve c 0 0\ncurve b 0 0"} message] $message \
        [catch {plot_data::inl_curve "curve a 0 0\ncurve b 0 x"}]
} -result {1 {cannot read 'curve c 0 0'} 1}

cleanupTests

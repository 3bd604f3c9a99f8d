# Tests of the measurement procedures, with signals of known answer
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
source [file join [file dirname [info script]] .. .. benches lib measure.tcl]

# line fit
test fit-known-line {a line is found exactly} -body {
    lassign [measure::line_fit {1 2 3 4 5} {-0.75 -0.65 -0.55 -0.45 -0.35}] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} -result {0.100000 -0.850000}

test fit-catches-factor-two {a doubled slope is not taken for the true one} -body {
    lassign [measure::line_fit {1 2 3} {0.2 0.4 0.6}] slope
    expr {abs($slope - 0.1) > 0.05}
} -result 1

test fit-sign {a falling line has a negative slope} -body {
    lassign [measure::line_fit {0 1 2} {1 0 -1}] slope
    format %.3f $slope
} -result -1.000

test fit-too-few {one point is refused} -body {
    measure::line_fit {1} {2}
} -returnCodes error -match glob -result {*two points*}

test fit-unequal {lists of unequal length are refused} -body {
    measure::line_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*against*}

test fit-same-x {equal x values are refused} -body {
    measure::line_fit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*same*}

# deviation from a line
test deviation-bump {a 6 mV bump on a line is found with its sign} -body {
    set xs {0 1 2 3 4}
    set ys {0 0.1 0.2 0.306 0.4}
    lassign [measure::line_fit $xs $ys] slope intercept
    set deviation [measure::max_deviation $xs $ys $slope $intercept]
    list [expr {$deviation > 0}] [expr {abs($deviation) > 0.0035 && abs($deviation) < 0.0060}]
} -result {1 1}

test deviation-dip {a dip gives a negative deviation} -body {
    set xs {0 1 2 3 4}
    set ys {0 0.1 0.194 0.3 0.4}
    lassign [measure::line_fit $xs $ys] slope intercept
    expr {[measure::max_deviation $xs $ys $slope $intercept] < 0}
} -result 1

test deviation-unequal-both-orders {of a +3 mV and a -5 mV deviation the -5 mV one is found in either order} -body {
    # on the line y = x, point 1 sits 3 mV high and point 3 sits 5 mV low, then the other way round
    set one [measure::max_deviation {0 1 2 3} {0 1.003 2 2.995} 1.0 0.0]
    set two [measure::max_deviation {0 1 2 3} {0 0.995 2 3.003} 1.0 0.0]
    list [format %.4f $one] [format %.4f $two]
} -result {-0.0050 -0.0050}

test deviation-empty {empty lists are refused} -body {
    measure::max_deviation {} {} 1.0 0.0
} -returnCodes error -match glob -result {*non-empty*}

# worst of several
test worst-either-order {the largest magnitude wins in both orders} -body {
    list [measure::worst_magnitude {1.5 -4.0 2.0}] [measure::worst_magnitude {2.0 -4.0 1.5}] \
         [measure::worst_magnitude {-4.0 3.9}] [measure::worst_magnitude {3.9 -4.0}]
} -result {-4.0 -4.0 -4.0 -4.0}

test worst-unequal-both-orders {of two unequal values the larger is picked whichever comes first} -body {
    list [measure::worst_magnitude {1.2 1.3}] [measure::worst_magnitude {1.3 1.2}]
} -result {1.3 1.3}

test worst-empty {no values is an error} -body {
    measure::worst_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test worst-garbled {a garbled value is an error} -body {
    measure::worst_magnitude {1.0 abc}
} -returnCodes error -match glob -result {*not a number*}

# settling
test settle-known {an exponential settles at the sample it enters the band} -body {
    set samples {}
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        lappend samples [expr {0.1 * exp(-$k / 2.0)}]
    }
    # 0.1 exp(-k/2) < 0.004 first at k = 7
    measure::settle_index $samples 0.0 0.004
} -result 7

test settle-never {a run that never settles returns the sample count} -body {
    measure::settle_index {0 1 0 1} 0.5 0.1
} -result 4

test settle-empty {no samples is an error} -body {
    measure::settle_index {} 0 1
} -returnCodes error -match glob -result {*no samples*}

test settle-garbled {a garbled sample is an error, not a settled one} -body {
    measure::settle_index {0.1 0.01 x} 0 0.05
} -returnCodes error -match glob -result {*not a number*}

test settle-garbled-band {a garbled band is an error} -body {
    measure::settle_index {0.1 0.01 0.0} 0 wide
} -returnCodes error -match glob -result {*not a number*}

# spread
test three-sigma-known {values of -1 and +1 mV, four each, have a mean of 0 and 3 sigma of 3.207 mV} -body {
    lassign [measure::three_sigma {-1 1 -1 1 -1 1 -1 1}] mean spread
    list [format %.3f $mean] [format %.3f $spread]
} -result {0.000 3.207}

test three-sigma-scale {doubling every value doubles the spread, not quadruples it} -body {
    lassign [measure::three_sigma {1 2 3 4}] - one
    lassign [measure::three_sigma {2 4 6 8}] - two
    format %.3f [expr {$two / $one}]
} -result 2.000

test three-sigma-one {one value is refused} -body {
    measure::three_sigma {1.0}
} -returnCodes error -match glob -result {*at least two*}

test three-sigma-garbled {a garbled value is refused} -body {
    measure::three_sigma {1.0 x2}
} -returnCodes error -match glob -result {*not a number*}

# reading a log
test read-log {figures are read from name = value lines} -setup {
    set path [makeFile "s_a_0 = -8.5e-01\nnoise line\nidd_ma = 11.2\n" log1.txt]
} -body {
    set figures [measure::read_figures $path]
    list [dict get $figures s_a_0] [dict get $figures idd_ma]
} -result {-8.5e-01 11.2}

test read-measure-suffix {a measure's at= and from= to= tails are read past} -setup {
    set path [makeFile "vce_gm_p            =  1.234000e+00 at=  3.400000e-07\niavdd = -1.3e-02 from=  1.0e-07 to=  2.0e-07\n" log3.txt]
} -body {
    set figures [measure::read_figures $path]
    list [dict get $figures vce_gm_p] [dict get $figures iavdd]
} -result {1.234000e+00 -1.3e-02}

test read-missing {a missing log is an error} -body {
    measure::read_figures /nonexistent/run.log
} -returnCodes error -match glob -result {*no log*}

test read-garbled {a garbled figure is an error} -setup {
    set path [makeFile "s_a_0 = nan(ind)x\n" log2.txt]
} -body {
    measure::read_figures $path
} -returnCodes error -match glob -result {*not a number*}

test require-absent {an absent figure is an error} -body {
    measure::require [dict create a 1] {a b}
} -returnCodes error -match glob -result {*b is missing*}

# trim code
test trim-nominal {a nominal gain keeps code 3} -body {
    measure::trim_code 0.1 0.1
} -result 3

test trim-high-gain {12% too much gain needs a larger C_F, code 5} -body {
    measure::trim_code 0.112 0.1
} -result 5

test trim-low-gain {15% too little gain needs a smaller C_F} -body {
    measure::trim_code 0.087 0.1
} -result 1

test trim-clamped {a gain far off is clamped to the bank} -body {
    list [measure::trim_code 0.2 0.1] [measure::trim_code 0.05 0.1]
} -result {7 0}

test trim-reading-at-code {a reading at code 6 moves by the ratio of that code: 2.9% low there gives code 5} -body {
    list [measure::trim_code 0.09714 0.1 6] [measure::trim_code 0.1027 0.1 5] [measure::trim_code 0.1 0.1 0]
} -result {5 5 0}

test trim-reading-direction {2.9% high at code 6 needs more C_F, code 7} -body {
    measure::trim_code 0.1029 0.1 6
} -result 7

test trim-bad-code {a code outside the bank is refused} -body {
    measure::trim_code 0.1 0.1 8
} -returnCodes error -match glob -result {*not a code of the bank*}

test trim-garbled {a negative or garbled gain is refused} -body {
    measure::trim_code -0.1 0.1
} -returnCodes error -match glob -result {*not a positive gain*}

# deck flattening
test flatten-includes {a project include is read in and $ROOT replaced, the .end line dropped} -body {
    set root [file join $scratch_root flat]
    file mkdir [file join $root lib]
    measure::write_text [file join $root lib part.sp] "* part\nR1 a b \$ROOT/x\n"
    measure::write_text [file join $root deck.sp] "* deck\n.include \"\$ROOT/lib/part.sp\"\n.include /elsewhere/models.lib\n.end\n"
    measure::flatten [file join $root deck.sp] $root
} -result [list {* deck} {* from lib/part.sp} {* part} "R1 a b [file join $scratch_root flat]/x" {} {.include /elsewhere/models.lib} {}] -cleanup {
    file delete -force $root
}

test flatten-missing {a missing include fails} -body {
    set root [file join $scratch_root flat2]
    file mkdir $root
    measure::write_text [file join $root deck.sp] "* deck\n.include \$ROOT/none.sp\n"
    measure::flatten [file join $root deck.sp] $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*none.sp*}

# pedestal difference and the shifted ota
test pedestal-difference-known {A at -0.90 and -0.92 V around B at -0.93 V differ by +20 mV} -body {
    format %.3f [measure::pedestal_difference -0.90 -0.93 -0.92]
} -result 20.000

test pedestal-difference-sign {B above A gives a negative difference, not its magnitude} -body {
    format %.3f [measure::pedestal_difference -0.93 -0.90 -0.93]
} -result -30.000

test pedestal-difference-garbled {a garbled sample is refused} -body {
    measure::pedestal_difference -0.9 nan? -0.9
} -returnCodes error -match glob -result {*not a number*}

set integrator_deck {
    {.subckt survey_pulse A B}
    {xinta AVDD VSS GP GN IAP IAN VREF IB_INTA SA SA_N integrator}
    {xintb AVDD VSS GP GN IBP IBN VREF IB_INTB SB SB_N integrator}
    {.ends}
    {.subckt integrator AVDD VSS GP GN OUTP OUTN VREF IB STEER STEER_N}
    {+ T0 T0_N}
    {Xnetwork AVDD VSS GP GN VGP VGN OUTP OUTN integrator_network}
    {Xota AVDD VSS VGN VGP OUTP OUTN VREF IB OUTP OUTN ota}
    {.ends integrator}
}

test shift-ota-one-half {only the named half takes the shifted copy, whose ota sees the source} -body {
    set lines [measure::shift_ota $integrator_deck xinta 0.005]
    list [lindex $lines 1] [lindex $lines 2] [lsearch -inline -all $lines {*SHIFTED*}] [lindex $lines end]
} -result {{xinta AVDD VSS GP GN IAP IAN VREF IB_INTA SA SA_N integrator_shifted} {xintb AVDD VSS GP GN IBP IBN VREF IB_INTB SB SB_N integrator} {{Vshift VGN_SHIFTED VGN dc 0.005} {Xota AVDD VSS VGN_SHIFTED VGP OUTP OUTN VREF IB OUTP OUTN ota}} {.ends integrator_shifted}}

test shift-ota-keeps-original {the original integrator is left as it was} -body {
    set lines [measure::shift_ota $integrator_deck xintb 0.005]
    lrange $lines 4 8
} -result [lrange $integrator_deck 4 8]

test shift-ota-no-instance {an instance that is not there is refused} -body {
    measure::shift_ota $integrator_deck xintc 0.005
} -returnCodes error -match glob -result {*no instance xintc*}

test shift-ota-no-subcircuit {a deck without the integrator is refused} -body {
    measure::shift_ota [lrange $integrator_deck 0 3] xinta 0.005
} -returnCodes error -match glob -result {*no subcircuit integrator*}

# mid-scale gains
test mid-gains-known {0.85 V above the pedestal for 8.5 pC is 0.1 V/pC, each half its own} -body {
    lmap gain [measure::mid_gains 0.0 -0.85 0.02 -0.85 8.5] {format %.4f $gain}
} -result {0.1000 0.1024}

test mid-gains-sign {a sample below its pedestal is a negative gain, not its magnitude} -body {
    format %.3f [lindex [measure::mid_gains -0.9 -0.85 0.0 -0.85 8.5] 0]
} -result -0.006

test mid-gains-garbled {a garbled sample is refused} -body {
    measure::mid_gains 0.0 x 0.0 -0.85 8.5
} -returnCodes error -match glob -result {*not a number*}

test mid-gains-no-charge {a charge of zero is refused} -body {
    measure::mid_gains 0.0 -0.85 0.0 -0.85 0
} -returnCodes error -match glob -result {*not positive*}

cleanupTests

# Tests of the offset breakdown's netlist edit and pairing
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
source [file join [file dirname [info script]] .. .. benches offset_breakdown.tcl]

test hold-every-kit-device {every kit device is held nominal, comments kept, other lines untouched} -setup {
    set path [makeFile "* cell\nXM1 a b c d sg13_hv_nmos w=4u l=1u m=2 \$ mirror\nXR1 a b VSS rppd w=1e-6 l=9e-6\nXu1 a b tgate\nXC1 a 0 cparasitic C=1f" cell.spice]
} -body {
    set count [hold_nominal $path all]
    list $count [split [string trim [measure::read_text $path]] \n]
} -result {2 {{* cell} {XM1 a b c d sg13_hv_nmos w=4u l=1u m=2 mm_ok=0 $ mirror} {XR1 a b VSS rppd w=1e-6 l=9e-6 mm_ok=0} {Xu1 a b tgate} {XC1 a 0 cparasitic C=1f}}}

test hold-one-model {only the named model is held} -setup {
    set path [makeFile "XC1 a b cap_cmim w=9u l=9u\nXM1 a b c d sg13_hv_pmos w=1u l=1u" two.spice]
} -body {
    hold_nominal $path cap_cmim
    split [string trim [measure::read_text $path]] \n
} -result {{XC1 a b cap_cmim w=9u l=9u mm_ok=0} {XM1 a b c d sg13_hv_pmos w=1u l=1u}}

test hold-nothing-found {a file without the group's devices fails} -setup {
    set path [makeFile "Xu1 a b tgate" none.spice]
} -body {
    hold_nominal $path all
} -returnCodes error -match glob -result {*no kit device*}

test shares-known {a block that adds +1 and -1 mV in turn has a 3 sigma share of 3.207 mV} -body {
    set shares [paired_shares {5 3 5 3 5 3 5 3} {4 4 4 4 4 4 4 4}]
    format %.3f [lindex [measure::three_sigma $shares] 1]
} -result 3.207

test shares-sign {the share is the offset with mismatch less the one without, not the other way round} -body {
    paired_shares {2.0 1.0} {0.5 1.5}
} -result {1.5 -0.5}

test shares-unequal {runs of unequal length are refused} -body {
    paired_shares {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 samples against 2*}

cleanupTests

# Worst npn13G2 Vce of the run, and the start-up time of the idle held samples
source [file join [file dirname [info script]] .. lib measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]

# every vce_ figure of the deck, none may be missing
set vce {}
foreach name [lsort [dict keys $figures]] {
    if {[string match vce_* $name]} {
        lappend vce [dict get $figures $name]
    }
}
if {[llength $vce] < 18} {
    error "only [llength $vce] npn13G2 groups were measured, of 18"
}
set worst [tcl::mathfunc::max {*}$vce]
puts [format "vce_max_v = %.4g" $worst]

# idle samples alternate between the halves, A first; each is compared with its half's settled pedestal
set t0 330e-9
set period 25e-9
set supply_95 190e-9
set band [expr {0.002 * 2.0}]
# The settled pedestal of each half is the mean of its late idle samples. A slow start-up tail would still
# move them, so they must agree within a quarter of the band.
set unsettled {}
foreach half {a b} first {32 33} {
    set late {}
    for {set k $first} {$k < 40} {incr k 2} {
        lappend late [measure::require $figures late_$k]
    }
    set drift [expr {[lindex $late end] - [lindex $late 0]}]
    if {abs($drift) > $band / 4} {
        lappend unsettled "half $half still moves [format %.2f [expr {1000 * $drift}]] mV over its late idle samples"
    }
    set settled_$half [expr {[tcl::mathop::+ {*}$late] / [llength $late]}]
}
set samples {}
set finals {}
for {set k 0} {$k < 11} {incr k} {
    lappend samples [measure::require $figures idle_$k]
    lappend finals [expr {$k % 2 ? $settled_b : $settled_a}]
}
puts [format "first_sample_a_v = %.4g" [lindex $samples 0]]

set errors {}
foreach sample $samples final $finals {
    lappend errors [expr {$sample - $final}]
}
set index [measure::settle_index $errors 0.0 $band]
if {$index >= [llength $samples]} {
    lappend unsettled "the idle held samples are still [format %.1f [expr {1000 * abs([lindex $errors end])}]] mV from their settled value at the end of the idle run"
}

# Without a settled pedestal the start-up is longer than the run, which is printed as its lower bound.
if {[llength $unsettled]} {
    set run_end [expr {$t0 + 40 * $period + 22.5e-9}]
    puts stderr "start-up not reached within the run: [join $unsettled {; }]"
    puts [format "startup_us = %.4g" [expr {1e6 * ($run_end - $supply_95)}]]
    exit 0
}
set settled_at [expr {$t0 + ($index + 1) * $period + 22.5e-9}]
puts [format "startup_us = %.4g" [expr {1e6 * ($settled_at - $supply_95)}]]

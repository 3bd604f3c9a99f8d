# Gain and largest deviation from the best-fit line of each half, from the pulse samples
source [file join [file dirname [info script]] .. lib measure.tcl]

set full_scale 2.0
set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]

# pulses of the bench's case (linearity unless named): period and charge (pC)
set bench [expr {[llength $argv] ? [lindex $argv 0] : "linearity"}]
set case [file join [file dirname [info script]] .. .. tests cases $bench.case]
if {![file readable $case]} {
    error "no case $case"
}
set channel [open $case r]
set pulses {}
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] eq "pulse"} {
        lappend pulses [lindex $line 1] [lindex $line 2]
    }
}
close $channel
if {[llength $pulses] == 0} {
    error "no pulses in $case"
}

foreach half {a b} parity {0 1} {
    set charges {}
    set samples {}
    foreach {period charge} $pulses {
        if {$period % 2 == $parity} {
            lappend charges $charge
            lappend samples {*}[measure::require $figures sample_$period]
        }
    }
    lassign [measure::line_fit $charges $samples] slope intercept
    set deviation [measure::max_deviation $charges $samples $slope $intercept]
    puts [format "gain_%s_vpc = %.6g" $half $slope]
    puts [format "pedestal_%s_v = %.6g" $half $intercept]
    puts [format "line_dev_%s_pct = %.6g" $half [expr {100 * abs($deviation) / $full_scale}]]
}

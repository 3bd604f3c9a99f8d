# Output noise estimate: gm current noise integrated over one window, kT/C of C_F and C_H, and the mux and buffers
source [file join [file dirname [info script]] .. lib measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
lassign [measure::require $figures {gm_density_a2hz chain_vrms}] density chain
if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set kt [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]

set window 25e-9
set feedback 4e-12
set hold 1e-12
set mux_gain 2.0

# a white current of density S integrated for T has a variance of S T / 2
set gm_v [expr {$mux_gain * sqrt($density * $window / 2) / $feedback}]
# reset and sampling each leave kT/C on both sides
set feedback_v [expr {$mux_gain * sqrt(2 * $kt / $feedback)}]
set hold_v [expr {$mux_gain * sqrt(2 * $kt / $hold)}]
set total [expr {sqrt($gm_v ** 2 + $feedback_v ** 2 + $hold_v ** 2 + $chain ** 2)}]

puts [format "noise_gm_mv = %.4g" [expr {1000 * $gm_v}]]
puts [format "noise_ktc_mv = %.4g" [expr {1000 * sqrt($feedback_v ** 2 + $hold_v ** 2)}]]
puts [format "noise_chain_mv = %.4g" [expr {1000 * $chain}]]
puts [format "out_noise_mv = %.4g" [expr {1000 * $total}]]

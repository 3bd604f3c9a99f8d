# Output noise estimate: gm current noise integrated over one window, kT/C of C_F and C_H, the otas' noise that
# the reset and the auto-zero freeze, the track-and-hold ota in hold, and the mux and buffers
source [file join [file dirname [info script]] .. lib measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
lassign [measure::require $figures {gm_density_a2hz chain_vrms ota_int_vrms ota_th_vrms}] density chain ota_int ota_th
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
# The ota noise in unity feedback is frozen on C_F when the reset opens and on C_H when the auto-zero opens,
# and each reaches the held sample once. In hold the track-and-hold ota closes its loop through C_H, and its
# noise there is taken as that of the auto-zero loop, since both are unity feedback with C_H.
set frozen_v [expr {$mux_gain * sqrt($ota_int ** 2 + $ota_th ** 2)}]
set in_hold_v [expr {$mux_gain * $ota_th}]
set total [expr {sqrt($gm_v ** 2 + $feedback_v ** 2 + $hold_v ** 2 + $frozen_v ** 2 + $in_hold_v ** 2 + $chain ** 2)}]

puts [format "noise_gm_mv = %.4g" [expr {1000 * $gm_v}]]
puts [format "noise_ktc_mv = %.4g" [expr {1000 * sqrt($feedback_v ** 2 + $hold_v ** 2)}]]
puts [format "noise_frozen_mv = %.4g" [expr {1000 * $frozen_v}]]
puts [format "noise_hold_ota_mv = %.4g" [expr {1000 * $in_hold_v}]]
puts [format "noise_chain_mv = %.4g" [expr {1000 * $chain}]]
puts [format "out_noise_mv = %.4g" [expr {1000 * $total}]]

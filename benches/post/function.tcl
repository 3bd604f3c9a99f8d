# Gain of each half at mid-scale, and the worst half's error against 0.1 V/pC
source [file join [file dirname [info script]] .. lib measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
lassign [measure::require $figures {s_a_pulse s_a_ped s_b_pulse s_b_ped q_mid_pc}] a_pulse a_ped b_pulse b_ped charge

set nominal 0.1
lassign [measure::mid_gains $a_pulse $a_ped $b_pulse $b_ped $charge] gain_a gain_b
set errors [list [expr {100 * ($gain_a / $nominal - 1)}] [expr {100 * ($gain_b / $nominal - 1)}]]

puts [format "gain_a_mid_vpc = %.6g" $gain_a]
puts [format "gain_b_mid_vpc = %.6g" $gain_b]
puts [format "gain_err_pct = %.6g" [expr {abs([measure::worst_magnitude $errors])}]]

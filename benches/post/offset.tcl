# Pedestal difference of the halves, B against the mean of the A samples on either side, their mean,
# and the room left above -1 V by the lower one
source [file join [file dirname [info script]] .. lib measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
lassign [measure::require $figures {ped_a_before ped_b ped_a_after}] before ped_b after
set ped_a [expr {($before + $after) / 2}]

puts [format "diff_mv = %.5g" [measure::pedestal_difference $before $ped_b $after]]
puts [format "pedestal_mv = %.5g" [expr {500 * ($ped_a + $ped_b)}]]
puts [format "ped_margin_mv = %.5g" [expr {1000 * (min($ped_a, $ped_b) + 1.0)}]]

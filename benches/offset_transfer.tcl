# Share of one integrator ota's offset that reaches the halves' pedestal difference: the offset deck with and
# without 5 mV in series with half A's ota, side by side at the same corner.
# usage, as a signoff command bench: tclsh benches/offset_transfer.tcl
set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib decks.tcl]

open_run
set parallel 2
set program offset_transfer
set shift 0.005

link_sequencer
cd $folder

set body [body_of offset]
if {[catch {measure::shift_ota $body xinta $shift} shifted]} {
    fail $shifted
}
write_deck offset_plain $body
write_deck offset_shifted $shifted
simulate {offset_plain offset_shifted}

foreach name {plain shifted} {
    set diff($name) [measure::pedestal_difference {*}[figures_of offset_$name {ped_a_before ped_b ped_a_after}]]
    puts [format "diff_%s_mv = %.5g" $name $diff($name)]
}
puts [format "transfer = %.4g" [expr {abs($diff(shifted) - $diff(plain)) / (1000 * $shift)}]]

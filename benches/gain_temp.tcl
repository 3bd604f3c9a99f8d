# Gain of each half at -40 and 105 C with the trim code that the search picks at 27 C of the same process and
# supply, since a chip is trimmed once.
# usage, as a signoff command bench: tclsh benches/gain_temp.tcl
set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib decks.tcl]

open_run
set parallel 2
set program gain_temp
set trim_temp 27
set temps {cold -40 hot 105}
set nominal 0.1

link_sequencer
cd $folder

# trim search at 27 C
write_deck trim_search [body_of trim_search] "" ".temp $trim_temp"
simulate trim_search
set code [measure::trim_code [figures_of trim_search gain_vpc] $nominal]
puts "trim_code = $code"

# the function bench at both ends with that code
set runs {}
foreach {name temp} $temps {
    write_deck function_$name [body_of function $code] "" ".temp $temp"
    lappend runs function_$name
}
simulate $runs

set errors {}
foreach {name temp} $temps {
    lassign [figures_of function_$name {s_a_pulse s_a_ped s_b_pulse s_b_ped q_mid_pc}] a_pulse a_ped b_pulse b_ped charge
    lassign [measure::mid_gains $a_pulse $a_ped $b_pulse $b_ped $charge] gain_a gain_b
    puts [format "gain_a_%s_vpc = %.6g" $name $gain_a]
    puts [format "gain_b_%s_vpc = %.6g" $name $gain_b]
    puts [format "pedestal_a_%s_v = %.6g" $name $a_ped]
    puts [format "pedestal_b_%s_v = %.6g" $name $b_ped]
    lappend errors [expr {100 * ($gain_a / $nominal - 1)}] [expr {100 * ($gain_b / $nominal - 1)}]
}
puts [format "gain_err_pct = %.6g" [expr {abs([measure::worst_magnitude $errors])}]]

# Fits the real-number model to block simulations at this corner, then runs it against the transistors.
# usage, as a signoff command bench: tclsh benches/model_fit.tcl [MODEL_FOLDER]  (model/ by default)
set root [pwd]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]
source [file join $root benches lib decks.tcl]

open_run
set model_folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "model"}]]

# the output that counts as full scale (+1 V, the top of the specification's range), and the mux's mismatch samples
set full_scale_output 1.0
set mismatch_seeds 10
# Mid-scale is taken at the nominal channel's: half of the 18.5 pC that takes the pedestal near -0.85 V to +1 V
# at 0.1 V/pC. A fixed charge lets the mid-scale run go beside the sweep, and the trim keeps each corner's own
# half of full scale within about 3% of it.
set midscale_charge 9.25
# The eleven mux decks, about a minute each, run at once: a fault's run, to which signoff gives two jobs on this
# machine's 8 cores, otherwise waits on them in two rounds with cores to spare.
set parallel 11
set program model_fit

link_sequencer
set sources [lsort [glob -nocomplain -directory $model_folder *.sv]]
if {![llength $sources]} {
    fail "no model sources in $model_folder"
}
file copy -force [file join $root tests cases pmt_pulse.tcl] $folder
cd $folder

set code [search_trim corner]
puts "trim_code = $code"

# charge sweep of each half through the whole channel
set charges [dict create]
foreach line [split [measure::read_text [file join $root tests cases model_hold.case]] \n] {
    if {[lindex $line 0] eq "pulse"} {
        dict set charges [lindex $line 1] [lindex $line 2]
    }
}
write_deck model_hold [body_of model_hold $code]

# the transistors at the mid-scale charge, for the model's agreement
measure::write_text model_midscale.case "t0 130\nstop 405\npulse 6 $midscale_charge\npulse 9 $midscale_charge\n"
if {[catch {exec tclsh pmt_pulse.tcl model_midscale.case} message]} {
    fail "model_midscale.case: $message"
}
write_deck model_midscale [body_of model_midscale $code]
simulate {model_hold model_midscale}
lassign [figures_of model_midscale {s_a_pulse s_b_pulse}] transistor_a transistor_b
set periods {a {6 8 10 12 14 16 18 20 22} b {7 9 11 13 15 17 19 21 23}}

# A sample integrates its own charge and part of the tail of the other half's pulse in the period
# before it. The part is fitted: the steering and the gm's delay keep it below the 15% of the source.
proc charge_of {period} {
    global charges
    return [expr {[dict exists $charges $period] ? [dict get $charges $period] : 0.0}]
}
set names {common_a_v common_b_v vref_v}
foreach period [concat {*}[dict values $periods]] {
    lappend names held_$period out_$period
}
set hold [dict create {*}[join [lmap name $names value [figures_of model_hold $names] {list $name $value}]]]
set common [expr {([dict get $hold common_a_v] + [dict get $hold common_b_v]) / 2}]

# mux and buffers about the channel's common mode, nominal and with mismatch
set mux_body [string map [list ".param common=1.9 vref_dc=1.9" \
    [format ".param common=%.6g vref_dc=%.6g" $common [dict get $hold vref_v]]] [measure::flatten [file join $root benches model_mux.sp] $root]]
write_deck model_mux $mux_body
set header [measure::read_text $env(SIGNOFF_HEADER)]
set mismatch_decks {}
foreach half {a b} {
    set held [lmap period [dict get $periods $half] {dict get $hold held_$period}]
    set owns [lmap period [dict get $periods $half] {charge_of $period}]
    set befores [lmap period [dict get $periods $half] {charge_of [expr {$period - 1}]}]
    if {[catch {fit::hold_with_tail $owns $befores $held} result]} {
        fail "half $half: $result"
    }
    dict set block $half $result
}
set centre [expr {([dict get $block a pedestal] + [dict get $block b pedestal]) / 2}]
for {set seed 1} {$seed <= $mismatch_seeds} {incr seed} {
    set text [regsub -all -line {^(\.lib\s+\S+\s+(?:mos|hbt|res|cap)_[a-z]+)\s*$} $header {\1_mismatch}]
    set text [regsub {seed=\d+} $text "seed=$seed"]
    if {![regexp {_mismatch} $text] || ![regexp "seed=$seed" $text]} {
        fail "cannot turn $env(SIGNOFF_HEADER) into a mismatch header"
    }
    measure::write_text [file join $folder mismatch_header_$seed.spice] $text
    set body [string map [list "dc VD -0.6 0.6 0.02" [format "dc VD %.6g %.6g 0.05" [expr {$centre - 0.05}] [expr {$centre + 0.05}]] \
        mux.txt mux_$seed.txt] $mux_body]
    write_deck mismatch_$seed $body [file join $folder mismatch_header_$seed.spice]
    lappend mismatch_decks mismatch_$seed
}
simulate [list model_mux {*}$mismatch_decks]

# a sweep of both halves, B's rows first, as a dict of xs and ys by half
proc mux_halves {path count} {
    if {[catch {fit::read_table $path [expr {2 * $count}]} table]} {
        fail $table
    }
    lassign $table xs ys
    set size [llength $xs]
    set middle [expr {$size / 2}]
    if {$size % 2 || [lrange $xs 0 $middle-1] ne [lrange $xs $middle end]} {
        fail "$path: the sweeps of the two halves differ"
    }
    return [dict create b [list [lrange $xs 0 $middle-1] [lrange $ys 0 $middle-1]] \
        a [list [lrange $xs $middle end] [lrange $ys $middle end]]]
}

# each half: track-and-hold polynomial, referred to the output by the mux's slope at the pedestal
set parameters [dict create]
foreach half {a b} {
    lassign [dict get [mux_halves mux.txt 20] $half] xs ys
    set pedestal [dict get $block $half pedestal]
    set top [expr {$pedestal + [dict get $block $half c1] * 18 + [dict get $block $half c2] * 18 ** 2 + [dict get $block $half c3] * 18 ** 3}]
    set used_x {}
    set used_y {}
    foreach x $xs y $ys {
        if {$x >= min($pedestal, $top) - 0.05 && $x <= max($pedestal, $top) + 0.05} {
            lappend used_x $x
            lappend used_y $y
        }
    }
    if {[llength $used_x] < 8} {
        fail "half $half: the held samples span [format %.3f $pedestal] to [format %.3f $top] V, outside the mux sweep"
    }
    lassign [fit::taylor [fit::polynomial $used_x $used_y 3] $pedestal] - b1 b2 b3
    dict set parameters gain_${half}_v_per_pc [expr {$b1 * [dict get $block $half c1]}]
    dict set parameters k2_$half [expr {$b1 * [dict get $block $half c2]}]
    dict set parameters k3_$half [expr {$b1 * [dict get $block $half c3]}]
    dict set parameters residue_$half [dict get $block $half residue]
    dict set parameters comp_m2_$half [expr {$b2 / $b1 ** 2}]
    dict set parameters comp_m3_$half [expr {$b3 / $b1 ** 3}]
    dict set parameters pedestal_${half}_v [dict get $hold out_[lindex [dict get $periods $half] 0]]
}

# the composed parameters against the channel's own output samples of the sweep
set worst 0.0
foreach half {a b} {
    set previous 0.0
    foreach period [dict get $periods $half] {
        set q [expr {[charge_of $period] + [dict get $block $half tail] * [charge_of [expr {$period - 1}]]}]
        set x [expr {[dict get $parameters gain_${half}_v_per_pc] * $q + [dict get $parameters k2_$half] * $q ** 2
            + [dict get $parameters k3_$half] * $q ** 3 + [dict get $parameters residue_$half] * $previous}]
        set previous $x
        set out [expr {[dict get $parameters pedestal_${half}_v] + $x * (1 + [dict get $parameters comp_m2_$half] * $x
            + [dict get $parameters comp_m3_$half] * $x ** 2)}]
        set worst [expr {max($worst, abs($out - [dict get $hold out_$period]))}]
    }
}
puts [format "sweep_check_mv = %.4g" [expr {1000 * $worst}]]
foreach half {a b} {
    puts [format "tail_share_$half = %.4g" [dict get $block $half tail]]
    puts [format "hold_rms_${half}_mv = %.4g" [expr {1000 * [dict get $block $half rms]}]]
}

set swings {}
foreach half {a b} {
    lappend swings [fit::full_scale_charge [dict get $parameters gain_${half}_v_per_pc] [dict get $parameters k2_$half] \
        [dict get $parameters k3_$half] [dict get $parameters comp_m2_$half] [dict get $parameters comp_m3_$half] \
        [expr {$full_scale_output - [dict get $parameters pedestal_${half}_v]}]]
}
dict set parameters full_scale_charge_pc [tcl::mathfunc::min {*}$swings]

# half-to-half difference of the mux at 3 sigma
set gain_diffs {}
set offset_diffs {}
for {set seed 1} {$seed <= $mismatch_seeds} {incr seed} {
    set sweeps [mux_halves mux_$seed.txt 3]
    foreach half {a b} {
        lassign [dict get $sweeps $half] xs ys
        lassign [measure::line_fit $xs $ys] slope intercept
        set gain($half) $slope
        set offset($half) [expr {$slope * $centre + $intercept}]
    }
    lappend gain_diffs [expr {2 * ($gain(a) - $gain(b)) / ($gain(a) + $gain(b))}]
    lappend offset_diffs [expr {$offset(a) - $offset(b)}]
}
dict set parameters half_gain_diff_3sigma [lindex [measure::three_sigma $gain_diffs] 1]
dict set parameters half_offset_diff_3sigma_v [lindex [measure::three_sigma $offset_diffs] 1]

# parameter files: the die with its halves 3 sigma apart, and the nominal one for the agreement
set names {gain_a_v_per_pc gain_b_v_per_pc pedestal_a_v pedestal_b_v k2_a k3_a k2_b k3_b residue_a residue_b
    comp_m2_a comp_m3_a comp_m2_b comp_m3_b half_gain_diff_3sigma half_offset_diff_3sigma_v full_scale_charge_pc}
set about "model parameters at $env(SIGNOFF_CORNER), trim code $code, written by benches/model_fit.tcl
a half's sample of charge q (pC) is pedestal + x (1 + comp_m2 x + comp_m3 x^2),
with x = gain q + k2 q^2 + k3 q^3 + residue x_prev and x_prev the half's previous x"
fit::write_params model_params.txt $names $parameters $about
set nominal [dict merge $parameters {half_gain_diff_3sigma 0 half_offset_diff_3sigma_v 0}]
fit::write_params model_params_nominal.txt $names $nominal "$about\nhalves without mismatch"
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}

# the model, once per parameter file
proc run_model {params} {
    global sources root folder midscale_charge
    set vvp [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources [file join $root rtl sequencer.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $vvp +params=$params +midscale_pc=$midscale_charge 2>@1} output]} {
        fail "model with $params: $output"
    }
    measure::write_text [file rootname $params].log $output
    if {[catch {measure::require [measure::read_figures [file rootname $params].log] {inl_pct midscale_a_v midscale_b_v}} values]} {
        fail "model with $params: $values"
    }
    return $values
}
set inl [lindex [run_model model_params.txt] 0]
lassign [run_model model_params_nominal.txt] - model_a model_b
set diff [expr {100 * max(abs($model_a - $transistor_a), abs($model_b - $transistor_b)) / 2.0}]

puts [format "midscale_charge_pc = %.5g" $midscale_charge]
puts [format "midscale_a_v = %.6g" $transistor_a]
puts [format "midscale_b_v = %.6g" $transistor_b]
puts [format "model_midscale_a_v = %.6g" $model_a]
puts [format "model_midscale_b_v = %.6g" $model_b]
puts [format "inl_pct = %.5g" $inl]
puts [format "midscale_diff_pct = %.5g" $diff]

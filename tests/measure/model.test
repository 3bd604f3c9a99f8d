# Tests of the real-number model and its linearity sweep, on parameter files of known answer
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]

set sweep [file join [temporaryDirectory] inl_sweep.vvp]
exec iverilog -g2012 -o $sweep {*}[glob [file join $root model *.sv]] [file join $root rtl sequencer.sv]

proc sweep {params} {
    global root sweep
    set output [exec vvp -n $sweep +params=[file join $root tests model $params] 2>@1]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name {inl_pct midscale_a_v midscale_b_v} {
        if {![dict exists $found $name]} {
            error "no $name in\n$output"
        }
    }
    return $found
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# inl_pct to 2e-6 %, the held samples to 1e-8 V
proc check {found inl midscale_a midscale_b} {
    list [near [dict get $found inl_pct] $inl 2e-6] \
         [near [dict get $found midscale_a_v] $midscale_a 1e-8] \
         [near [dict get $found midscale_b_v] $midscale_b 1e-8]
}

test model-linear {linear halves: no INL, mid-scale at the pedestal plus 0.5 V} -body {
    check [sweep linear.params] 0.0 -0.35 -0.35
} -result {1 1 1}

test model-pedestal {each half's own pedestal is removed, and the die offset goes half to each side} -body {
    check [sweep pedestal.params] 0.0 -0.345 -0.305
} -result {1 1 1}

# A cubic k q^3 over 41 evenly spaced points from -Q to Q leaves (1 - sum k^4 / (400 sum k^2)) k Q^3
# from the best-fit line at the ends, 0.3705 of 20 mV
test model-cubic {a cubic in both halves} -body {
    check [sweep cubic.params] 0.3705 -0.3475 -0.3475
} -result {1 1 1}

# opposite cubics cancel in the common line, so each half keeps its whole 20 mV
test model-swapped-sign {cubics of opposite sign are not taken for the same} -body {
    check [sweep swapped.params] 1.0 -0.3475 -0.3525
} -result {1 1 1}

# the common line takes half the mean square (0.35 of 10 mV); B keeps 8.25 mV at full scale
test model-square-one-half {a square term reaches half B only} -body {
    check [sweep square_b.params] 0.4125 -0.35 -0.3475
} -result {1 1 1}

# The mux sees the held sample with its pedestal, so the square residual m2 leaves a square of
# m2 / M'(v0)^2 at full scale, where M(v0) is the pedestal and M'(v0) = sqrt(1 + 4 m2 p)
test model-mux-square {the mux residual acts on the held sample around the pedestal} -body {
    check [sweep mux_square.params] [expr {0.65 * 0.01 / 0.966 / 2 * 100}] \
        [expr {-0.35 + 0.01 * 0.25 / 0.966}] [expr {-0.35 + 0.01 * 0.25 / 0.966}]
} -result {1 1 1}

test model-mux-branch {the residual of branch B reaches half B only} -body {
    check [sweep mux_cubic_b.params] 0.68525 0.5 0.5025
} -result {1 1 1}

# +1 % of gain on A and -1 % on B leave 10 mV of each at the ends of the common line
test model-gain-difference {half the die's gain difference goes to each half, with its sign} -body {
    check [sweep gain_diff.params] 0.5 -0.345 -0.355
} -result {1 1 1}

# the sweep rises, so each sample carries 1 % of the one below it; -1 % gives 0.471145
test model-residue {each half carries a fraction of its own previous sample} -body {
    check [sweep residue.params] 0.48016 -0.35 -0.35
} -result {1 1 1}

# broken parameter files
foreach {name file message} {
    missing-file   absent.params          {*cannot open*}
    missing-name   missing_name.params    {*does not give full_scale_charge_pc*}
    garbled-value  garbled_value.params   {*line 9 is not 'name value'*}
    extra-field    extra_field.params     {*line 18 is not 'name value'*}
    unknown-name   unknown_name.params    {*unknown name k4_a*}
    repeated-name  repeated_name.params   {*gives residue_a again*}
} {
    test model-$name "the sweep stops on $file" -body {
        exec vvp -n $sweep +params=[file join $root tests model $file]
    } -returnCodes error -match glob -result $message
}

test model-no-file {the sweep stops without +params} -body {
    exec vvp -n $sweep
} -returnCodes error -match glob -result {*no parameter file*}

cleanupTests

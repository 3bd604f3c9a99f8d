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

proc sweep {params args} {
    global root sweep
    set output [exec vvp -n $sweep +params=[file join $root tests model $params] {*}$args 2>@1]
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

# The same schedule worked out directly from the equations: 41 charges from 0 to full scale on each half,
# each half's swing x = g q + k2 q^2 + k3 q^3 + r x_prev, output pedestal + x (1 + m2 x + m3 x^2),
# one least-squares line through both halves, less their pedestals. The sweep has no timing in it.
proc reference {params} {
    global root
    set file [open [file join $root tests model $params]]
    set p [dict create]
    foreach line [split [read $file] \n] {
        regsub {#.*} $line {} line
        if {[llength $line] == 2} {
            dict set p {*}$line
        }
    }
    close $file
    set full [dict get $p full_scale_charge_pc]
    set difference [dict get $p half_gain_diff_3sigma]
    set qs {}
    set ys {}
    foreach half {a b} sign {1 -1} {
        set gain [expr {[dict get $p gain_${half}_v_per_pc] * (1 + $sign * $difference / 2)}]
        set k2 [dict get $p k2_$half]
        set k3 [dict get $p k3_$half]
        set r [dict get $p residue_$half]
        set m2 [dict get $p comp_m2_$half]
        set m3 [dict get $p comp_m3_$half]
        set previous 0.0
        for {set i 0} {$i <= 40} {incr i} {
            set q [expr {$full * $i / 40.0}]
            set x [expr {$gain * $q + $k2 * $q ** 2 + $k3 * $q ** 3 + $r * $previous}]
            set previous $x
            lappend qs $q
            lappend ys [expr {$x * (1 + $m2 * $x + $m3 * $x ** 2)}]
        }
    }
    set n [llength $qs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach q $qs y $ys {
        set sx [expr {$sx + $q}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $q * $q}]; set sxy [expr {$sxy + $q * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    set worst 0.0
    foreach q $qs y $ys {
        set worst [expr {max($worst, abs($y - $slope * $q - $intercept))}]
    }
    return [expr {100 * $worst / 2.0}]
}

test model-linear {linear halves: no INL, mid-scale at the pedestal plus 0.5 V} -body {
    check [sweep linear.params] 0.0 -0.35 -0.35
} -result {1 1 1}

test model-midscale-charge {a given mid-scale charge replaces half of full scale} -body {
    check [sweep linear.params +midscale_pc=2.5] 0.0 -0.60 -0.60
} -result {1 1 1}

test model-pedestal {each half's own pedestal is removed, and the die offset goes half to each side} -body {
    check [sweep pedestal.params] 0.0 -0.345 -0.305
} -result {1 1 1}

# opposite cubics cancel in the common line, so each half keeps its whole 2e-5 x 10^3 = 20 mV at full scale
test model-swapped-sign {cubics of opposite sign are not taken for the same} -body {
    check [sweep swapped.params] 1.0 -0.3475 -0.3525
} -result {1 1 1}

# +1 % of gain on A and -1 % on B leave 10 mV of each at full scale against the common line
test model-gain-difference {half the die's gain difference goes to each half, with its sign} -body {
    check [sweep gain_diff.params] 0.5 -0.345 -0.355
} -result {1 1 1}

# A cubic on both halves: the line through t^3 on 0 to 1 is 0.9 t - 0.2, which leaves 0.3 of the cubic's
# 20 mV at full scale, about 0.3 % of 2 V
test model-cubic {a cubic in both halves} -body {
    set inl [reference cubic.params]
    list [check [sweep cubic.params] $inl -0.3475 -0.3475] [expr {$inl > 0.27 && $inl < 0.31}]
} -result {{1 1 1} 1}

# a square on half B only (10 mV at full scale): the common line takes part of it and B keeps the rest
test model-square-one-half {a square term reaches half B only} -body {
    set inl [reference square_b.params]
    list [check [sweep square_b.params] $inl -0.35 -0.3475] [expr {$inl > 0.27 && $inl < 0.31}]
} -result {{1 1 1} 1}

# The mux residual acts on the swing above the pedestal: m2 = 0.01 1/V on x = 0.1 q is 1e-4 V/pC^2 on
# both halves, whose line t - 1/6 leaves 1/6 of 10 mV (about 0.083 %), and lifts mid-scale by 0.01 x 0.5^2
test model-mux-square {the mux residual acts on the swing above the pedestal} -body {
    set inl [reference mux_square.params]
    list [check [sweep mux_square.params] $inl -0.3475 -0.3475] [expr {$inl > 0.075 && $inl < 0.09}]
} -result {{1 1 1} 1}

test model-mux-branch {the residual of branch B reaches half B only} -body {
    set inl [reference mux_cubic_b.params]
    list [check [sweep mux_cubic_b.params] $inl 0.5 0.5025] [expr {$inl > 0.6 && $inl < 0.7}]
} -result {{1 1 1} 1}

# the sweep rises, so each sample carries 1 % of the one below it, about 0.25 mV a step
test model-residue {each half carries a fraction of its own previous sample} -body {
    set inl [reference residue.params]
    list [check [sweep residue.params] $inl -0.35 -0.35] [expr {$inl > 0.001 && $inl < 0.05}]
} -result {{1 1 1} 1}

# +curve prints every sweep point with its half and signed deviation; the plain run prints none
proc curve {params} {
    global root sweep
    set points [dict create a {} b {}]
    foreach line [split [exec vvp -n $sweep +params=[file join $root tests model $params] +curve 2>@1] \n] {
        if {[regexp {^curve ([ab]) (\S+) (\S+)$} $line -> half charge deviation]} {
            dict lappend points $half [list $charge $deviation]
        }
    }
    return $points
}

test model-curve-gain-difference {the curve keeps each half's sign: A above the common line, B below} -body {
    set points [curve gain_diff.params]
    set ends {}
    foreach half {a b} {
        lassign [lindex [dict get $points $half] end] charge deviation
        lappend ends [llength [dict get $points $half]] [near $charge 10.0 1e-6] [near $deviation [dict get {a 0.5 b -0.5} $half] 1e-6]
    }
    set ends
} -result {41 1 1 41 1 1}

test model-curve-worst {the largest deviation of the curve is inl_pct} -body {
    set worst 0.0
    dict for {half rows} [curve square_b.params] {
        foreach row $rows {
            set worst [expr {max($worst, abs([lindex $row 1]))}]
        }
    }
    near $worst [dict get [sweep square_b.params] inl_pct] 2e-6
} -result 1

test model-curve-off {without +curve the sweep prints no curve} -body {
    regexp -line {^curve } [exec vvp -n $sweep +params=[file join $root tests model linear.params] 2>@1]
} -result 0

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

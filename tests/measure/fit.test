# Tests of the model's parameter fit, with responses of known answer
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# held samples of one half: u = c0 + c1 q + c2 q^2 + c3 q^3 + r u_prev, the first after idle
proc held_samples {charges pedestal c1 c2 c3 residue} {
    set c0 [expr {$pedestal * (1 - $residue)}]
    set previous $pedestal
    set samples {}
    foreach q $charges {
        set u [expr {$c0 + $c1 * $q + $c2 * $q ** 2 + $c3 * $q ** 3 + $residue * $previous}]
        lappend samples $u
        set previous $u
    }
    return $samples
}
set sweep {0 17 0 10.2 3.4 13.6 6.8}

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# polynomial
test polynomial-known {a cubic is recovered to 1e-9} -body {
    set xs {}
    set ys {}
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {$k * 0.05}]
        lappend xs $x
        lappend ys [expr {0.3 - 2.05 * $x + 0.02 * $x ** 2 - 0.15 * $x ** 3}]
    }
    lassign [fit::polynomial $xs $ys 3] c0 c1 c2 c3
    list [close_to $c0 0.3 1e-9] [close_to $c1 -2.05 1e-9] [close_to $c2 0.02 1e-9] [close_to $c3 -0.15 1e-9]
} -result {1 1 1 1}

test polynomial-factor-two {a doubled slope is found as doubled} -body {
    lassign [fit::polynomial {0 1 2 3} {0 0.2 0.4 0.6} 1] - slope
    list [close_to $slope 0.2 1e-12] [close_to $slope 0.1 0.05]
} -result {1 0}

test polynomial-dependent {too few distinct points for the order are refused} -body {
    fit::polynomial {1 1 1 2 2 2} {1 2 3 4 5 6} 3
} -returnCodes error -match glob -result {*not independent*}

test least-squares-unequal {rows and values of unequal count are refused} -body {
    fit::least_squares {{1 0} {1 1} {1 2}} {1 2}
} -returnCodes error -match glob -result {*against*}

test least-squares-garbled {a value that is not a number is refused} -body {
    fit::least_squares {{1 0} {1 1} {1 2}} {1 nan? 3}
} -returnCodes error -match glob -result {*not a number*}

# Taylor shift
test taylor-about-point {the shifted cubic gives the same values} -body {
    set coefficients {0.1 2.0 -0.3 0.05}
    lassign [fit::taylor $coefficients -0.4] d0 d1 d2 d3
    set x 0.25
    set direct [expr {0.1 + 2.0 * $x - 0.3 * $x ** 2 + 0.05 * $x ** 3}]
    set shifted [expr {$d0 + $d1 * ($x + 0.4) + $d2 * ($x + 0.4) ** 2 + $d3 * ($x + 0.4) ** 3}]
    list [close_to $direct $shifted 1e-12] [close_to $d1 [expr {2.0 - 2 * 0.3 * -0.4 + 3 * 0.05 * 0.16}] 1e-12] [close_to $d3 0.05 1e-15]
} -result {1 1 1}

# held-sample fit
test hold-known {pedestal, gain, k2, k3 and residue are recovered from seven samples} -body {
    set samples [held_samples $sweep -0.42 0.05 1.5e-5 -4e-6 0.003]
    set result [fit::hold $sweep $samples]
    list [close_to [dict get $result pedestal] -0.42 1e-9] [close_to [dict get $result c1] 0.05 1e-9] \
        [close_to [dict get $result c2] 1.5e-5 1e-10] [close_to [dict get $result c3] -4e-6 1e-11] \
        [close_to [dict get $result residue] 0.003 1e-8]
} -result {1 1 1 1 1}

test hold-swapped-sign {a falling response and a negative residue keep their signs} -body {
    set samples [held_samples $sweep 0.42 -0.05 -1.5e-5 4e-6 -0.003]
    set result [fit::hold $sweep $samples]
    list [close_to [dict get $result c1] -0.05 1e-9] [close_to [dict get $result c3] 4e-6 1e-11] \
        [close_to [dict get $result residue] -0.003 1e-8]
} -result {1 1 1}

test hold-k3-sign {a compressive and an expansive cubic are told apart} -body {
    set down [dict get [fit::hold $sweep [held_samples $sweep -0.42 0.05 0 -4e-6 0]] c3]
    set up [dict get [fit::hold $sweep [held_samples $sweep -0.42 0.05 0 4e-6 0]] c3]
    list [expr {$down < 0}] [expr {$up > 0}]
} -result {1 1}

test hold-too-few {five samples cannot carry five unknowns and a check} -body {
    fit::hold {0 17 0 10.2 3.4} {-0.42 0.43 -0.41 0.09 -0.25}
} -returnCodes error -match glob -result {*at least six*}

test hold-garbled {a sample that is not a number is refused} -body {
    fit::hold $sweep {-0.42 0.43 -0.41 abc -0.25 0.26 -0.08}
} -returnCodes error -match glob -result {*not a number*}

test hold-tail-known {the share of the tail from the period before is found with the polynomial} -body {
    set owns {0 17 0 10.2 3.4 13.6 6.8 0 8.5}
    set befores {0 0 6.8 17 0 13.6 3.4 10.2 17}
    set charges [lmap own $owns before $befores {expr {$own + 0.149 * $before}}]
    set result [fit::hold_with_tail $owns $befores [held_samples $charges -0.428 0.05 1.2e-4 -5e-6 0.005]]
    list [close_to [dict get $result tail] 0.149 1e-5] [close_to [dict get $result c1] 0.05 1e-6] \
        [close_to [dict get $result residue] 0.005 1e-5] [expr {[dict get $result rms] < 1e-6}]
} -result {1 1 1 1}

test hold-tail-unequal {charges before of another count are refused} -body {
    fit::hold_with_tail {0 17 0 10.2 3.4 13.6 6.8} {0 0 6.8} {-0.42 0.43 -0.41 0.09 -0.25 0.26 -0.08}
} -returnCodes error -match glob -result {*charges before*}

# full scale
test full-scale-linear {0.1 V/pC reaches 1 V at 10 pC} -body {
    format %.6f [fit::full_scale_charge 0.1 0 0 0 0 1.0]
} -result 10.000000

test full-scale-compressive {a compressive cubic needs more charge} -body {
    set q [fit::full_scale_charge 0.1 0 -2e-5 0 0 1.0]
    list [expr {$q > 10.0}] [close_to [expr {0.1 * $q - 2e-5 * $q ** 3}] 1.0 1e-9]
} -result {1 1}

test full-scale-negative-gain {a negative gain is refused} -body {
    fit::full_scale_charge -0.1 0 0 0 0 1.0
} -returnCodes error -match glob -result {*positive*}

# simulator tables
test table-known {a wrdata table is read} -body {
    set path [write_file good.txt " -1.0e-01 -2.0e-01 \n 0.0e+00 1.0e-03 \n 1.0e-01 2.02e-01 \n"]
    fit::read_table $path 3
} -result {{-1.0e-01 0.0e+00 1.0e-01} {-2.0e-01 1.0e-03 2.02e-01}}

test table-missing {a missing table fails} -body {
    fit::read_table [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {no table*}

test table-garbled {a garbled row fails} -body {
    fit::read_table [write_file garbled.txt "0.1 0.2\n0.2 nan\n0.3 0.6\n"] 3
} -returnCodes error -match glob -result {*not a number*}

test table-short {a sweep cut short fails} -body {
    fit::read_table [write_file short.txt "0.1 0.2\n0.2 0.4\n"] 3
} -returnCodes error -match glob -result {*at least 3*}

test table-extra-column {a row with three columns fails} -body {
    fit::read_table [write_file wide.txt "0.1 0.2 0.3\n0.2 0.4 0.5\n0.3 0.6 0.7\n"] 3
} -returnCodes error -match glob -result {*cannot read*}

# parameter file
set names {gain_a_v_per_pc residue_a}
test params-round-trip {written parameters read back} -body {
    set path [file join [temporaryDirectory] params.txt]
    fit::write_params $path $names {gain_a_v_per_pc 0.1027 residue_a -0.0031} "at tt"
    dict get [fit::read_params $path $names] residue_a
} -result -0.0031

test params-missing {a parameter file without one name fails} -body {
    fit::read_params [write_file params_missing.txt "gain_a_v_per_pc 0.1\n"] $names
} -returnCodes error -match glob -result {*no residue_a*}

test params-unknown {an unknown name fails} -body {
    fit::read_params [write_file params_unknown.txt "gain_a_v_per_pc 0.1\nresidue_c 0\nresidue_a 0\n"] $names
} -returnCodes error -match glob -result {*cannot read*}

test params-write-missing {a parameter without a value is not written} -body {
    fit::write_params [file join [temporaryDirectory] params_short.txt] $names {gain_a_v_per_pc 0.1}
} -returnCodes error -match glob -result {*no value for residue_a*}

# the command against a simulator that fails or prints nothing usable
proc run_with_ngspice {script} {
    global root
    set bin [file join [temporaryDirectory] bin_[clock clicks]]
    set run [file join [temporaryDirectory] run_[clock clicks]]
    file mkdir $bin $run
    set path [file join $bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    foreach {name value} [list SIGNOFF_DIR $run SIGNOFF_HEADER [write_file header.spice "* tt\n.option seed=1\n"] \
            SIGNOFF_NETLIST [write_file cells.spice "* cells\n"] SIGNOFF_CORNER tt SIGNOFF_VDD 3.3 PATH "$bin:$::env(PATH)"] {
        set saved($name) [expr {[info exists ::env($name)] ? $::env($name) : ""}]
        set ::env($name) $value
    }
    set model [file join [temporaryDirectory] model_[clock clicks]]
    file mkdir $model
    close [open [file join $model channel_model.sv] w]
    try {
        cd $root
        set status [catch {exec tclsh [file join $root benches model_fit.tcl] $model 2>@1} output]
    } finally {
        foreach name [array names saved] {
            if {$saved($name) eq ""} {
                unset ::env($name)
            } else {
                set ::env($name) $saved($name)
            }
        }
    }
    return [list $status $output]
}

test command-simulator-fails {a simulator that exits non-zero fails the command} -constraints unix -body {
    lassign [run_with_ngspice "exit 1"] status output
    list $status [string match *ngspice\ failed* $output]
} -result {1 1}

test command-no-figures {a log without the figures fails the command} -constraints unix -body {
    lassign [run_with_ngspice "echo 'Circuit: empty'"] status output
    list $status [string match *gain_vpc* $output]
} -result {1 1}

test command-garbled-figure {a figure that is not a number fails the command} -constraints unix -body {
    lassign [run_with_ngspice "echo 'gain_vpc = 1.02e-01x'"] status output
    list $status [string match *not\ a\ number* $output]
} -result {1 1}

test command-simulator-error {an error line in an otherwise clean log fails the command} -constraints unix -body {
    lassign [run_with_ngspice "echo 'gain_vpc = 0.102'; echo 'doAnalyses: TRAN:  Timestep too small'"] status output
    list $status [string match *ngspice\ failed* $output]
} -result {1 1}

cleanupTests
file delete -force $scratch_root

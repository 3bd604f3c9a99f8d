# Tests of the bench post scripts on logs with known answers
package require tcltest
namespace import tcltest::*
# scratch files go to a folder of their own, never into the work tree
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]

proc run_post {script log} {
    global root
    set folder [file join [temporaryDirectory] post_[clock clicks]]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    set env_before [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set output [exec tclsh [file join $root benches post $script] 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# linearity samples of a line per half, with an optional bump on one pulse period
proc linearity_log {slope_a slope_b bump_period bump {case linearity}} {
    global root
    set channel [open [file join $root tests cases $case.case] r]
    set log ""
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] ne "pulse"} continue
        lassign $line - period charge
        set slope [expr {$period % 2 ? $slope_b : $slope_a}]
        set value [expr {-0.85 + $slope * $charge + ($period == $bump_period ? $bump : 0)}]
        append log "sample_$period = [format %.9e $value]\n"
    }
    close $channel
    return $log
}

test linearity-gains {each half's slope is found, not swapped} -body {
    set found [run_post linearity.tcl [linearity_log 0.1 0.095 -1 0]]
    list [format %.4f [dict get $found gain_a_vpc]] [format %.4f [dict get $found gain_b_vpc]] \
         [expr {[dict get $found line_dev_a_pct] < 1e-6}]
} -result {0.1000 0.0950 1}

test linearity-bump {a 12 mV bump on one half A point shows as a deviation of that half only} -body {
    set found [run_post linearity.tcl [linearity_log 0.1 0.1 8 0.012]]
    set dev_a [dict get $found line_dev_a_pct]
    # a lone bump of 12 mV among 18 points leaves between 9 and 12 mV, 0.45 to 0.6% of 2 V
    list [expr {$dev_a > 0.45 && $dev_a < 0.6}] [expr {[dict get $found line_dev_b_pct] < 1e-6}]
} -result {1 1}

test linearity-missing {a missing sample fails} -body {
    run_post linearity.tcl [regsub {sample_8 = \S+\n} [linearity_log 0.1 0.1 -1 0] ""]
} -returnCodes error -match glob -result {*sample_8 is missing*}

test linearity-garbled {a garbled sample fails} -body {
    run_post linearity.tcl [regsub {sample_8 = \S+} [linearity_log 0.1 0.1 -1 0] "sample_8 = 1.2e"]
} -returnCodes error -match glob -result {*not a number*}

test history-gains {the history case's pulses give each half's slope, not swapped} -body {
    set found [run_post linearity_history.tcl [linearity_log 0.098 0.102 -1 0 linearity_history]]
    list [format %.4f [dict get $found gain_a_vpc]] [format %.4f [dict get $found gain_b_vpc]] \
         [format %.4f [dict get $found pedestal_a_v]] [expr {[dict get $found line_dev_b_pct] < 1e-6}]
} -result {0.0980 0.1020 -0.8500 1}

test history-bump {a 6 mV drop on half B's last 1 pC point shows in half B alone} -body {
    set found [run_post linearity_history.tcl [linearity_log 0.1 0.1 111 -0.006 linearity_history]]
    # a lone 6 mV point among 15 leaves between 4.5 and 6 mV, 0.22 to 0.3% of 2 V
    set dev_b [dict get $found line_dev_b_pct]
    list [expr {$dev_b > 0.22 && $dev_b < 0.3}] [expr {[dict get $found line_dev_a_pct] < 1e-6}]
} -result {1 1}

test history-missing {a missing pulse sample of the history case fails} -body {
    run_post linearity_history.tcl [regsub {sample_18 = \S+\n} [linearity_log 0.1 0.1 -1 0 linearity_history] ""]
} -returnCodes error -match glob -result {*sample_18 is missing*}

test history-no-case {a bench with no case file fails} -body {
    set folder [file join [temporaryDirectory] post_nocase]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel [linearity_log 0.1 0.1 -1 0]
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec tclsh [file join $root benches post linearity.tcl] no_such_bench 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -returnCodes error -match glob -result {*no case*}

proc function_log {a_pulse b_pulse} {
    return "s_a_pulse = $a_pulse\ns_a_ped = -0.85\ns_b_pulse = $b_pulse\ns_b_ped = -0.85\nq_mid_pc = 8.5\n"
}

test function-gain {a mid pulse 0.85 V above the pedestal is a gain of 0.1 V/pC} -body {
    set found [run_post function.tcl [function_log 0.0 0.0]]
    list [format %.4f [dict get $found gain_a_mid_vpc]] [format %.3f [dict get $found gain_err_pct]]
} -result {0.1000 0.000}

test function-worst-either-half {the larger error is reported whichever half has it} -body {
    # A 4% low, B 2% high, then the other way round
    set one [run_post function.tcl [function_log -0.034 0.017]]
    set two [run_post function.tcl [function_log 0.017 -0.034]]
    list [format %.2f [dict get $one gain_err_pct]] [format %.2f [dict get $two gain_err_pct]]
} -result {4.00 4.00}

test function-double-gain {a doubled gain is a 100% error, not a pass} -body {
    format %.1f [dict get [run_post function.tcl [function_log 0.85 0.85]] gain_err_pct]
} -result 100.0

test function-missing {a log without the pedestal fails} -body {
    run_post function.tcl "s_a_pulse = 0\ns_b_pulse = 0\ns_b_ped = 0\nq_mid_pc = 8.5\n"
} -returnCodes error -match glob -result {*s_a_ped is missing*}

test function-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) /nonexistent
    try {
        exec tclsh [file join $root benches post function.tcl]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -returnCodes error -match glob -result {*no log*}

test noise-known {a 10 pA/rtHz gm, 4 and 1 pF at 300 K, 30 and 40 uV of ota and a 0.1 mV chain add up as expected} -body {
    set ::env(SIGNOFF_TEMP) 26.85
    try {
        set found [run_post noise.tcl "gm_density_a2hz = 1e-22\nchain_vrms = 1e-4\nota_int_vrms = 3e-5\nota_th_vrms = 4e-5\n"]
    } finally {
        unset ::env(SIGNOFF_TEMP)
    }
    # gm: 2 sqrt(1e-22 * 25e-9 / 2) / 4e-12 = 0.559 mV; kT/C: 2 sqrt(2kT/4p) and 2 sqrt(2kT/1p) = 0.0910 and 0.182 mV
    # frozen: 2 sqrt(30^2 + 40^2) uV = 0.100 mV; in hold: 2 x 40 uV = 0.080 mV
    list [format %.3f [dict get $found noise_gm_mv]] [format %.3f [dict get $found noise_ktc_mv]] \
         [format %.3f [dict get $found noise_frozen_mv]] [format %.3f [dict get $found noise_hold_ota_mv]] \
         [format %.3f [dict get $found out_noise_mv]]
} -result {0.559 0.203 0.100 0.080 0.617}

test noise-no-temperature {the estimate needs the corner's temperature} -body {
    run_post noise.tcl "gm_density_a2hz = 1e-22\nchain_vrms = 1e-4\nota_int_vrms = 3e-5\nota_th_vrms = 4e-5\n"
} -returnCodes error -match glob -result {*SIGNOFF_TEMP*}

# stress logs: 18 Vce groups, idle samples that settle from period first_settled on
proc stress_log {vce_values first_settled} {
    set log ""
    set k 0
    foreach value $vce_values {
        append log "vce_group_$k = $value\n"
        incr k
    }
    for {set k 32} {$k < 40} {incr k} {
        append log "late_$k = [expr {$k % 2 ? -0.84 : -0.85}]\n"
    }
    for {set k 0} {$k < 11} {incr k} {
        set final [expr {$k % 2 ? -0.84 : -0.85}]
        set error [expr {$k < $first_settled ? 0.05 : 0.001}]
        append log "idle_$k = [expr {$final + $error}]\n"
    }
    return $log
}

test stress-vce-worst-either-order {the largest Vce is found wherever it stands} -body {
    set low [lrepeat 17 1.1]
    set one [run_post stress.tcl [stress_log [list 1.45 {*}$low] 0]]
    set two [run_post stress.tcl [stress_log [list {*}$low 1.45] 0]]
    list [dict get $one vce_max_v] [dict get $two vce_max_v]
} -result {1.45 1.45}

test stress-startup-known {samples that settle from period 4 on give 0.5 us from the 95% point} -body {
    # period 4 is read at 330 + 5 x 25 + 22.5 = 477.5 ns, 287.5 ns after 190 ns
    dict get [run_post stress.tcl [stress_log [lrepeat 18 1.0] 4]] startup_us
} -result 0.2875

test stress-never-settled {idle samples that never settle give the run length, 1.1625 us, which fails the 1 us row} -body {
    dict get [run_post stress.tcl [stress_log [lrepeat 18 1.0] 11]] startup_us
} -result 1.162

test stress-drifting-reference {late samples that still drift give the run length, not a settled time} -body {
    dict get [run_post stress.tcl [regsub {late_38 = \S+} [stress_log [lrepeat 18 1.0] 0] "late_38 = -0.852"]] startup_us
} -result 1.162

test stress-missing-group {a missing Vce group fails} -body {
    run_post stress.tcl [stress_log [lrepeat 17 1.0] 0]
} -returnCodes error -match glob -result {*17 npn13G2 groups*}

test offset-known {pedestals of -0.85 and -0.86 V} -body {
    set one [run_post offset.tcl "ped_a_before = -0.85\nped_b = -0.86\nped_a_after = -0.85\n"]
    set two [run_post offset.tcl "ped_a_before = -0.86\nped_b = -0.85\nped_a_after = -0.86\n"]
    list [dict get $one diff_mv] [dict get $two diff_mv] [dict get $one pedestal_mv] \
         [dict get $one ped_margin_mv] [dict get $two ped_margin_mv]
} -result {10 -10 -855 140 140}

test offset-drift-cancels {a pedestal of A drifting by 2 mV a period gives B's true difference} -body {
    # A reads -0.852 and -0.848 around B's -0.860: A is -0.850 at B's time, 10 mV above B
    dict get [run_post offset.tcl "ped_a_before = -0.852\nped_b = -0.860\nped_a_after = -0.848\n"] diff_mv
} -result 10

test offset-missing {a missing pedestal fails} -body {
    run_post offset.tcl "ped_a_before = -0.85\nped_b = -0.86\n"
} -returnCodes error -match glob -result {*ped_a_after is missing*}

test noise-missing {a log without the chain noise fails} -body {
    set ::env(SIGNOFF_TEMP) 27
    try {
        run_post noise.tcl "gm_density_a2hz = 1e-22\n"
    } finally {
        unset ::env(SIGNOFF_TEMP)
    }
} -returnCodes error -match glob -result {*chain_vrms is missing*}

test noise-missing-ota {a log without the track-and-hold ota's noise fails} -body {
    set ::env(SIGNOFF_TEMP) 27
    try {
        run_post noise.tcl "gm_density_a2hz = 1e-22\nchain_vrms = 1e-4\nota_int_vrms = 3e-5\n"
    } finally {
        unset ::env(SIGNOFF_TEMP)
    }
} -returnCodes error -match glob -result {*ota_th_vrms is missing*}

test noise-garbled {a garbled density fails} -body {
    set ::env(SIGNOFF_TEMP) 27
    try {
        run_post noise.tcl "gm_density_a2hz = 1e-2x\nchain_vrms = 1e-4\nota_int_vrms = 3e-5\nota_th_vrms = 4e-5\n"
    } finally {
        unset ::env(SIGNOFF_TEMP)
    }
} -returnCodes error -match glob -result {*not a number*}

test offset-garbled {a garbled pedestal fails} -body {
    run_post offset.tcl "ped_a_before = -0.8.5\nped_b = -0.86\nped_a_after = -0.85\n"
} -returnCodes error -match glob -result {*not a number*}

test offset-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) /nonexistent
    try {
        exec tclsh [file join $root benches post offset.tcl]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -returnCodes error -match glob -result {*no log*}

test stress-garbled-vce {a garbled Vce fails} -body {
    run_post stress.tcl [regsub {vce_group_3 = \S+} [stress_log [lrepeat 18 1.0] 0] "vce_group_3 = 1.2.3"]
} -returnCodes error -match glob -result {*not a number*}

test stress-missing-idle {a missing idle sample fails} -body {
    run_post stress.tcl [regsub {idle_5 = \S+\n} [stress_log [lrepeat 18 1.0] 0] ""]
} -returnCodes error -match glob -result {*idle_5 is missing*}

test stress-missing-late {a missing late sample fails} -body {
    run_post stress.tcl [regsub {late_35 = \S+\n} [stress_log [lrepeat 18 1.0] 0] ""]
} -returnCodes error -match glob -result {*late_35 is missing*}

test stress-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) /nonexistent
    try {
        exec tclsh [file join $root benches post stress.tcl]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -returnCodes error -match glob -result {*no log*}

cleanupTests

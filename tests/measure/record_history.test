# Tests of the record that make line-dev-history keeps of its run
package require tcltest
namespace import tcltest::*
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] survey_pulse_tests_[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root
set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches record_history.tcl]

set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| line_dev_history_a | at most 0.3 | 0.345 | % FS | slow_cold | 0.345 | 0.345 | missed after extraction |
| line_dev_history_b | at most 0.3 | 0.2 | % FS | slow_cold | 0.2 | 0.2 | met after extraction |"
set figures {trim_code = 0
tmax_ps = 50
line_dev_a_pct = 0.345
line_dev_b_pct = 0.2
gain_a_vpc = 0.1015
gain_b_vpc = 0.1018
pedestal_a_v = -0.873
pedestal_b_v = -0.87
steer_delay_a_ns = 1.454
steer_delay_b_ns = 1.455}

# a run folder as signoff sim leaves it, with the parts named in DROP left out or broken
proc fake_run {{drop {}}} {
    global table figures
    set run [makeDirectory run_[incr ::runs]]
    file mkdir [file join $run spec linearity_history slow_cold]
    set text $table
    if {"verdict" in $drop} {
        set text [string map {"missed after extraction" "no value"} $text]
    }
    if {"table" ni $drop} {
        set out [open [file join $run spec table.md] w]
        puts $out $text
        close $out
    }
    set log $figures
    if {"figure" in $drop} {
        set log [string map {"line_dev_b_pct = 0.2" ""} $log]
    }
    set out [open [file join $run spec linearity_history slow_cold command.log] w]
    puts $out $log
    close $out
    return $run
}

proc record {run} {
    global script root
    set record [file join [temporaryDirectory] record_[incr ::records].md]
    set status [catch {exec tclsh $script $run $record 2>@1} output]
    set text ""
    if {[file exists $record]} {
        set channel [open $record]
        set text [read $channel]
        close $channel
        file delete $record
    }
    return [list $status $text]
}

test record-keeps-verdicts {both rows' verdicts and the figures reach the record} -body {
    lassign [record [fake_run]] status text
    list $status [regexp {line_dev_history_a .* missed after extraction} $text] \
        [regexp {line_dev_history_b .* met after extraction} $text] [regexp {\| line_dev_a_pct \| 0.345 \|} $text] \
        [regexp {\| trim_code \| 0 \|} $text]
} -result {0 1 1 1 1}

test record-missing-table {a run without signoff's table fails and writes nothing} -body {
    record [fake_run table]
} -result {1 {}}

test record-missing-verdict {a row with no verdict fails} -body {
    lindex [record [fake_run verdict]] 0
} -result 1

test record-missing-figure {a figure missing from the bench's output fails} -body {
    lindex [record [fake_run figure]] 0
} -result 1

test record-no-arguments {the script asks for its arguments} -body {
    catch {exec tclsh $script} output
    string match *usage* $output
} -result 1

cleanupTests
file delete -force $scratch_root

#!/usr/bin/env tclsh
# Runs the sequencer through ORFS on ihp-sg13g2 and prints its route and slack figures
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow measure.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold ORFS"
}
set work [file join $root build flow]
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

# fresh run
# Make runs in build/flow so that nothing lands in the ORFS tree or the repo.
foreach name {logs objects reports results runtime make.log sta_slow.log sta_fast.log} {
    file delete -force [file join $work $name]
}
file mkdir $work
cd $work

# The final report saves its images through Qt, which wants a private runtime folder.
set ::env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $::env(XDG_RUNTIME_DIR)
file attributes $::env(XDG_RUNTIME_DIR) -permissions 0700

puts "flow: make finish, log in [file join $work make.log]"
if {[catch {exec {*}$make finish > make.log 2>@1}]} {
    puts stderr [exec tail -n 30 make.log]
    fail "ORFS stopped, see [file join $work make.log]"
}

# folders and corner libraries as ORFS resolved them
set settings [exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES]
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (.+)\$" $settings -> value] || [string trim $value] eq ""} {
        fail "ORFS gave no $name"
    }
    set orfs($name) [string trim $value]
}

# routing
set violations [flow::route_violations \
    [read_text [file join $orfs(REPORTS_DIR) 5_route_drc.rpt]] \
    [read_text [file join $orfs(LOG_DIR) 5_2_route.json]]]

# slacks, one corner at a time
set ::env(FLOW_ODB) [file join $orfs(RESULTS_DIR) 6_final.odb]
set ::env(FLOW_SPEF) [file join $orfs(RESULTS_DIR) 6_final.spef]
set ::env(FLOW_SDC) [file join $root flow sequencer.sdc]
foreach path [list $::env(FLOW_ODB) $::env(FLOW_SPEF)] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
foreach corner {slow fast} {
    set ::env(FLOW_LIBS) $orfs([string toupper $corner]_LIB_FILES)
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 [file join $root flow sta.tcl] > $log 2>@1}]} {
        fail "OpenSTA stopped at the $corner corner, see $log"
    }
    foreach check {setup hold} {
        if {[catch {flow::worst_slack [read_text $log] $check} value]} {
            fail "$corner $check: $value"
        }
        set slack($check,$corner) $value
    }
}

puts "route_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts "${check}_${corner}_ns = $slack($check,$corner)"
    }
}

# Tests of the flow's report readers on logs with known answers
package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. flow measure.tcl]

# an endpoint table as report_checks -format end prints it
proc table {group rows} {
    set text "$group\n\n                                      Required    Actual\n"
    append text "Endpoint                                 Delay     Delay     Slack\n"
    append text "------------------------------------------------------------------\n"
    foreach {pin slack} $rows {
        set status [expr {$slack < 0 ? "VIOLATED" : "MET"}]
        set kind [expr {[string match */* $pin] ? "sg13g2_dfrbpq_1" : "output"}]
        append text [format "%-38s %8.4f %9.4f %9.4f (%s)\n" "$pin ($kind)" 19.75 [expr {19.75 - $slack}] $slack $status]
    }
    return "$text\n"
}

# a log of flow/sta.tcl: setup tables, their worst, hold table, its worst
proc sta_log {setup_rows hold_rows {setup_worst ""} {hold_worst ""}} {
    set log "OpenROAD banner line\n"
    append log [table "max_delay/setup group path delay" [lrange $setup_rows 0 1]]
    append log [table "max_delay/setup group CLK" [lrange $setup_rows 2 end]]
    append log "worst slack max $setup_worst\n"
    append log [table "min_delay/hold group CLK" $hold_rows]
    append log "worst slack min $hold_worst\n"
    return $log
}

# worst slack
test slack-known {the least slack of each check is found} -body {
    set log [sta_log {rst/RESET_B 4.5041 rst_b 6.3245 hold_a 18.8719} \
        {rst_b 0.6662 late_a/D 12.8312} 4.5041 0.6662]
    list [flow::worst_slack $log setup] [flow::worst_slack $log hold]
} -result {4.5041 0.6662}

test slack-order-first {a worst row first in its table is taken} -body {
    flow::worst_slack [sta_log {a 9.0 b 1.25 c 2.5} {d -0.3 e 0.7} 1.25 -0.3] hold
} -result -0.3000

test slack-order-last {a worst row last in its table is taken} -body {
    flow::worst_slack [sta_log {a 9.0 b 2.5 c 1.25} {e 0.7 d -0.3} 1.25 -0.3] hold
} -result -0.3000

test slack-across-groups {the worst is taken across tables of one check} -body {
    list [flow::worst_slack [sta_log {a 9.0 b 8.0 c 1.25} {d 1.0} 1.25 1.0] setup] \
         [flow::worst_slack [sta_log {a 1.25 b 8.0 c 9.0} {d 1.0} 1.25 1.0] setup]
} -result {1.2500 1.2500}

test slack-sign {a negative setup slack stays negative} -body {
    flow::worst_slack [sta_log {a 3.0 b 2.0 c -0.5} {d 1.0} -0.5 1.0] setup
} -result -0.5000

test slack-checks-apart {hold rows never count as setup rows} -body {
    flow::worst_slack [sta_log {a 3.0 b 2.0 c 4.0} {d 0.1} 2.0 0.1] setup
} -result 2.0000

test slack-missing {a log without tables fails} -body {
    flow::worst_slack "OpenROAD banner line\nNo paths found.\n" setup
} -returnCodes error -match glob -result {*no setup endpoints*}

test slack-no-summary {a table without OpenSTA's worst slack line fails} -body {
    set log [sta_log {a 3.0 b 2.0 c 4.0} {d 0.1} 2.0 0.1]
    flow::worst_slack [regsub -line {^worst slack min .*$} $log ""] hold
} -returnCodes error -match glob -result {*no worst slack min*}

test slack-disagree {a summary that differs from the tables fails} -body {
    flow::worst_slack [sta_log {a 3.0 b 2.0 c 4.0} {d 0.1} 1.0 0.1] setup
} -returnCodes error -match glob -result {*differs*}

test slack-garbled-row {a row that does not parse fails} -body {
    set log [sta_log {a 3.0 b 2.0 c 4.0} {d 0.1} 2.0 0.1]
    flow::worst_slack [string map {"0.1000 (MET)" "0.1x00 (MET)"} $log] hold
} -returnCodes error -match glob -result {*unparsed endpoint line*}

test slack-garbled-status {a negative slack marked MET fails} -body {
    set log [sta_log {a 3.0 b 2.0 c 4.0} {d -0.1} 2.0 -0.1]
    flow::worst_slack [string map {VIOLATED MET} $log] hold
} -returnCodes error -match glob -result {*disagree*}

test slack-garbled-summary {a worst slack line without a number fails} -body {
    flow::worst_slack [sta_log {a 3.0 b 2.0 c 4.0} {d 0.1} 2.0 nan] hold
} -returnCodes error -match glob -result {*garbled*}

# routing violations
set clean_metrics {{
	"detailedroute__route__drc_errors__iter:0": 2,
	"detailedroute__route__drc_errors": 0,
	"detailedroute__antenna__violating__nets": 3,
	"detailedroute__antenna__violating__nets": 0,
	"detailedroute__antenna__violating__pins": 0
}}
set two_shorts "violation type: Short\n\tsrcs: net:net1 net:net2\n\tbbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal2\n"
append two_shorts "violation type: Short\n\tsrcs: net:net3 inst:_08_\n\tbbox = ( 31.1, 40.2 ) - ( 31.3, 40.4 ) on Layer Metal3\n"

test route-clean {an empty report with no errors counted gives 0} -body {
    flow::route_violations "" $clean_metrics
} -result 0

test route-counted {listed violations and the last antenna count add up} -body {
    set metrics [string map {{drc_errors": 0} {drc_errors": 2} {nets": 0} {nets": 1}} $clean_metrics]
    flow::route_violations $two_shorts $metrics
} -result 3

test route-mismatch {a report that lists more than the metrics count fails} -body {
    flow::route_violations $two_shorts $clean_metrics
} -returnCodes error -match glob -result {*lists 2 violations*}

test route-no-metric {metrics without the DRC count fail} -body {
    flow::route_violations "" {{"detailedroute__antenna__violating__nets": 0}}
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test route-garbled-metric {a count that is not a number fails} -body {
    flow::route_violations "" [string map {{drc_errors": 0} {drc_errors": null}} $clean_metrics]
} -returnCodes error -match glob -result {*garbled*}

test route-garbled-report {a report line of unknown form fails} -body {
    flow::route_violations "Segmentation fault\n" $clean_metrics
} -returnCodes error -match glob -result {*unparsed line*}

cleanupTests

# Readers of the flow's reports; each proc fails rather than return a guess

namespace eval flow {

    # worst endpoint slack of one check (setup or hold) in the log of flow/sta.tcl
    # The log holds OpenSTA's endpoint tables (report_checks -format end) and its
    # own worst slack line, and the two must agree, so a table that lost rows or a
    # summary that went stale both fail.
    proc worst_slack {log check} {
        switch -- $check {
            setup { set group max_delay/setup; set summary max }
            hold { set group min_delay/hold; set summary min }
            default { error "unknown check '$check'" }
        }

        set worst ""
        set endpoints 0
        set reported ""
        set inside 0
        set rows 0
        foreach line [split $log \n] {
            set line [string trim $line]

            # table headers and the summary
            if {[regexp {^(max_delay/setup|min_delay/hold) group .+$} $line -> kind]} {
                set inside [expr {$kind eq $group}]
                set rows 0
                continue
            }
            if {[regexp {^worst slack (max|min) (.*)$} $line -> which value]} {
                set inside 0
                if {$which ne $summary} continue
                if {![regexp {^-?[0-9]+\.[0-9]+$} $value]} {
                    error "garbled worst slack line: $line"
                }
                if {$reported ne ""} {
                    error "two worst slack $summary lines"
                }
                set reported $value
                continue
            }
            if {!$inside} continue

            # a blank line closes a table once it has rows
            if {$line eq ""} {
                if {$rows > 0} { set inside 0 }
                continue
            }
            if {[regexp {^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$} $line]} continue

            # endpoint rows
            set number {-?[0-9]+\.[0-9]+}
            if {![regexp "^(\\S+) \\(\[^)\]+\\)\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
                    $line -> pin required actual slack status]} {
                error "unparsed endpoint line: $line"
            }
            if {($slack < 0) != ($status eq "VIOLATED")} {
                error "slack and status disagree: $line"
            }
            incr rows
            incr endpoints
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }

        if {$endpoints == 0} {
            error "no $check endpoints in the log"
        }
        if {$reported eq ""} {
            error "no worst slack $summary line in the log"
        }
        # The tables print 4 digits, as does the summary.
        if {abs($worst - $reported) > 1e-4} {
            error "worst $check slack of the tables ($worst) differs from OpenSTA's ($reported)"
        }
        return $worst
    }

    # last value of a key in an ORFS metrics file, which may repeat a key
    proc metric_value {metrics key} {
        set pattern "\"[string map {. \\.} $key]\"\\s*:\\s*(\[^,\\s\}\]+)"
        set values [regexp -all -inline -- $pattern $metrics]
        if {$values eq ""} {
            error "no $key in the metrics"
        }
        set value [lindex $values end]
        if {![string is integer -strict $value] || $value < 0} {
            error "garbled $key: $value"
        }
        return $value
    }

    # routing violations: the detailed router's DRC count, which must match the
    # entries of its report, plus the nets that fail the antenna check after routing
    proc route_violations {drc_report metrics} {
        set listed [regexp -all -line {^\s*violation type:} $drc_report]
        foreach line [split $drc_report \n] {
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s*(violation type:|srcs:|bbox = |congestion information:|comment:)} $line]} {
                error "unparsed line in the DRC report: $line"
            }
        }
        set errors [metric_value $metrics detailedroute__route__drc_errors]
        if {$errors != $listed} {
            error "DRC report lists $listed violations, the metrics count $errors"
        }
        set antenna [metric_value $metrics detailedroute__antenna__violating__nets]
        return [expr {$errors + $antenna}]
    }

}

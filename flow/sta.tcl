# endpoint slacks of the routed sequencer at one corner (run by flow/run.tcl)
foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBS} {
    if {![info exists ::env($name)]} {
        puts "sta: $name is not set"
        exit 1
    }
}

# One corner's Liberty alone, so no path mixes slow and fast delays.
read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# The SDC sets the same derate; it is repeated so that no SDC edit can drop it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_worst_slack -max -digits 4
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
report_worst_slack -min -digits 4

source $root/scripts/flow_bench.tcl

# timing report of one corner
test flow_slack_reads_both {
    set channel [open $root/tests/cases/flow_timing.txt r]
    set output [read $channel]
    close $channel
    near [flow_bench::slack $output max] 30118.4421 1e-6 "setup slack"
    near [flow_bench::slack $output min] -0.0312 1e-9 "hold slack"
}
test flow_slack_missing {
    fails {flow_bench::slack "worst slack max 1.0" min} "*no worst min slack*"
}
test flow_slack_garbled {
    fails {flow_bench::slack "worst slack min INF ns" min} "*no worst min slack*"
}

# detailed-route DRC report
test flow_violations_counts_markers {
    if {[flow_bench::violations $root/tests/cases/flow_drc.rpt] != 2} {error "markers miscounted"}
}
test flow_violations_missing_report {
    fails {flow_bench::violations $root/tests/cases/no_such.rpt} "*no DRC report*"
}

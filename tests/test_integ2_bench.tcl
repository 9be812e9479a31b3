# the integ2 bench's own .control block, run on a small deck of sources
proc integ2_bench_run {case} {
    global root
    set channel [open $root/benches/integ2.sp r]
    set bench [read $channel]
    close $channel
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $bench -> control]} {
        error "no .control block in benches/integ2.sp"
    }
    set channel [open $root/tests/cases/$case r]
    set sources [read $channel]
    close $channel

    set folder [file join [pwd] build tests integ2_bench]
    file mkdir $folder
    set deck [file join $folder [file rootname $case].sp]
    set channel [open $deck w]
    puts $channel "$sources\n$control\n.end"
    close $channel

    set output [exec ngspice -b $deck 2>@1]
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# 0.4 mV off before D_r and 0.25 mV halfway through evaluation, with a 5 mV
# kick at D_r that neither read may see; rst off 16.4 ns before evl turns on
test integ2_bench_known_waveforms {
    set figures [integ2_bench_run integ2_hold.sp]
    near [dict get $figures hold_before_mv] 0.4 0.01 "hold before D_r"
    near [dict get $figures hold_after_mv] 0.25 0.01 "hold after D_r"
    near [dict get $figures hold_error_mv] 0.4 0.01 "hold error"
    near [dict get $figures rst_evl_gap_ns] 16.4 0.2 "gap from rst to evl"
    near [dict get $figures gain_error_pct] 2.0 0.01 "gain error"
    near [dict get $figures leak_pct] 3.0 0.01 "leak"
    near [dict get $figures offset_mv] 2.0 0.01 "offset"
}

test integ2_bench_missing_evaluation {
    fails {integ2_bench_run integ2_hold_no_evaluation.sp} "*clock events of period 0 not found*"
}

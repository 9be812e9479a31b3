source $root/scripts/logic_bench.tcl

# figures printed by a testbench
test logic_printed_reads_figure {
    set channel [open $root/tests/cases/logic_printed.txt r]
    set output [read $channel]
    close $channel
    if {[logic_bench::printed $output failures] != 17} {error "failures read wrong"}
    if {[logic_bench::printed $output clears] != 41} {error "clears read wrong"}
}
test logic_printed_missing {
    fails {logic_bench::printed "clears = 41" failures} "*no failures*"
}
test logic_printed_garbled {
    fails {logic_bench::printed "failures = many" failures} "*no failures*"
}
test logic_printed_needs_whole_line {
    fails {logic_bench::printed "old failures = 3 of 5" failures} "*no failures*"
}

# a testbench that does not compile
test logic_simulate_compile_error {
    set folder [file join $root build tests logic]
    file mkdir $folder
    fails {logic_bench::simulate $folder logic_bad [list $root/tests/cases/logic_bad.sv]} "*iverilog failed*"
}

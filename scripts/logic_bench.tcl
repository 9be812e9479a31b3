# The logic's self-checking testbench and its reset test, both in Icarus on
# the RTL of rtl/

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# compiles and runs one testbench, and returns its output
proc logic_bench::simulate {folder name sources} {
    set image [file join $folder $name.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image} output]} {
        error "vvp failed on $name: $output"
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    return $output
}

# the integer that a testbench prints as 'name = value'
proc logic_bench::printed {output name} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        error "no $name in the testbench output"
    }
    return $value
}

proc logic_bench::main {check} {
    variable root
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
    file mkdir $folder

    set core [file join $root rtl logic_core.sv]
    set output [logic_bench::simulate $folder logic_tb [list [file join $root benches logic_tb.sv] $core]]
    set failures [logic_bench::printed $output failures]
    set clears [logic_bench::printed $output clears]

    set output [logic_bench::simulate $folder logic_reset_tb \
        [concat [list [file join $root benches logic_reset_tb.sv]] [lsort [glob [file join $root rtl *.sv]]]]]
    set unknown [logic_bench::printed $output unknown_outputs]
    set checks [logic_bench::printed $output checks]
    if {$checks == 0} {
        error "the reset test made no checks"
    }

    puts "failures = $failures"
    puts "clears = $clears"
    puts "unknown_outputs = $unknown"
    puts "reset_checks = $checks"

    # as a test of its own, the bench fails on any failed check or unknown output
    if {$check && ($failures > 0 || $unknown > 0)} {
        puts stderr "logic bench: $failures failed checks, $unknown unknown outputs"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic_bench::main [expr {[lindex $argv 0] eq "check"}]
}

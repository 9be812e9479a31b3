# The logic's self-checking testbench and its reset test, both in Icarus on
# the RTL of rtl/

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $folder

# compiles and runs one testbench, and returns its output
proc simulate {folder name sources} {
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
proc printed {output name} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        error "no $name in the testbench output"
    }
    return $value
}

set core [file join $root rtl logic_core.sv]
set output [simulate $folder logic_tb [list [file join $root benches logic_tb.sv] $core]]
set failures [printed $output failures]
set clears [printed $output clears]

set output [simulate $folder logic_reset_tb \
    [concat [list [file join $root benches logic_reset_tb.sv]] [lsort [glob [file join $root rtl *.sv]]]]]
set unknown [printed $output unknown_outputs]
set checks [printed $output checks]
if {$checks == 0} {
    error "the reset test made no checks"
}

puts "failures = $failures"
puts "clears = $clears"
puts "unknown_outputs = $unknown"
puts "reset_checks = $checks"

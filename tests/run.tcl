# Runs every tests/test_*.tcl under tcltest. A case named in tests/known_misses
# still runs, is reported as a miss and does not fail the run.

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set misses {}
set known {}
if {[file exists $here/known_misses]} {
    set channel [open $here/known_misses r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\S+)} $line -> name]} {
            lappend known $name
        }
    }
    close $channel
}

tcltest::configure -verbose {pass error} -singleproc 1

# a case passes when its body returns without an error
proc test {name body} {
    global known misses
    if {$name in $known} {
        if {[catch {uplevel 1 $body} message]} {
            lappend misses "$name: $message"
        } else {
            lappend misses "$name: passed, so it should leave the list"
        }
        return
    }
    uplevel 1 [list tcltest::test $name {} -body $body -match glob -result *]
}

proc near {value expected tolerance what} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error"
    }
    if {![string match -nocase $pattern $message]} {
        error "wrong error: $message"
    }
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}
foreach miss $misses {
    puts "listed miss $miss"
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
if {$skipped > 0} {
    puts "$skipped skipped cases count as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

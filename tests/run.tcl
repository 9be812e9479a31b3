# Runs every tests/test_*.tcl. A case listed in tests/known_misses is
# reported as a miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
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

proc test {name body} {
    global passed failed misses known
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $known} {
            lappend misses "$name: $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "pass $name"
    }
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

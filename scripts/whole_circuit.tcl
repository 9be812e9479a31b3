# Whole-circuit runs: the deck is the signoff header and netlist, the harness
# that every whole-circuit bench shares, and the bench's own sources and
# analysis. ngspice runs under bash, whose 'times' gives its CPU time from the
# kernel's rusage counters, because ngspice 45's own rusage prints none.

namespace eval whole {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# a file with its includes inlined and $ROOT resolved, since only the decks
# that signoff reads itself get that substitution
proc whole::inline {file} {
    variable root
    if {![file exists $file]} {
        error "no file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines [inline [file join [file dirname $file] $name]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines "\n"]
}

# the deck text; body holds the bench's sources, .tran and .control
proc whole::deck {title body} {
    variable root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    return [join [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        [inline [file join $root benches harness.inc]] \
        $body \
        ".end"] "\n"]
}

# user plus system seconds of the children from the output of bash's 'times'
proc whole::children_seconds {text} {
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] != 2} {
        error "unparsed times output: $text"
    }
    set seconds 0.0
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != 2} {
        error "unparsed times output: $text"
    }
    foreach field $fields {
        if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes part]} {
            error "unparsed times field $field"
        }
        set seconds [expr {$seconds + 60 * $minutes + $part}]
    }
    return $seconds
}

# runs the deck in folder, fails on any simulator error, and returns the CPU
# seconds of ngspice
proc whole::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set script {cd "$1" && { ngspice -b "$2.sp" > "$2.log" 2>&1; status=$?; times; exit $status; }}
    if {[catch {exec bash -c $script bash $folder $name} output]} {
        error "ngspice failed on $deck: see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR).*$|Timestep too small.*$|simulation\(s\) aborted.*$} $text found]} {
        error "ngspice: $found; see $log"
    }
    return [children_seconds $output]
}

# the value that the log prints for name, as 'name = value'
proc whole::logged {folder name figure} {
    set channel [open [file join $folder $name.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $figure in [file join $folder $name.log]"
    }
    return $value
}

# the model's block runs at the corner, started beside the whole-circuit run;
# model_blocks_corner waits for them and returns the corner they print, or
# stops the bench, since a bench without its model figure can't be judged
proc whole::model_blocks_start {folder} {
    variable root
    return [open "|tclsh [file join $root scripts model_corner.tcl] $folder 2>@1" r]
}

proc whole::model_blocks_corner {blocks} {
    if {[catch {read $blocks} corner] || [catch {close $blocks} message]} {
        puts stderr "model block runs failed: $corner $message"
        exit 1
    }
    return [string trim $corner]
}

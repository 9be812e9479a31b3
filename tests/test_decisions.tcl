source $root/scripts/decisions.tcl

# waveform with a rising clk edge at 10 us and a falling one at 20 us; every
# column holds its value from values (a dict), clk and taps aside
proc loop_table {values} {
    set names $decisions::columns
    set times {0 9.99e-6 10.01e-6 19.99e-6 20.01e-6 40e-6}
    set clk {0 0 1.8 1.8 0 0}
    set rows {}
    foreach time $times level $clk {
        set row {}
        foreach name $names {
            if {$name eq "clk"} {
                lappend row $level
            } elseif {[regexp {^tap(\d+)$} $name -> k]} {
                lappend row [expr {0.5 + $k * 0.8 / 14.0}]
            } elseif {[dict exists $values $name]} {
                lappend row [dict get $values $name]
            } else {
                lappend row 0.9
            }
        }
        lappend rows $row
    }
    return [dict create names $names times $times rows $rows]
}

proc thermometer {prefix count} {
    set values {}
    for {set k 1} {$k <= 7} {incr k} {
        dict set values $prefix$k [expr {$k <= $count ? 1.8 : 0.0}]
    }
    return $values
}

proc first_decision {values path} {
    foreach decision [decisions::compare [loop_table $values] 1.8 0 5e-6] {
        if {[dict get $decision path] eq $path} {
            return $decision
        }
    }
    error "no decision of path $path"
}

test decisions_y1_known_answer {
    set values [dict merge {y1ep 1.0 y1en 0.8} [thermometer qe 5]]
    set decision [first_decision $values e]
    near [dict get $decision v] 0.2 1e-9 "v"
    if {[dict get $decision expected] != 5} {error "Q(0.2 V) is [dict get $decision expected]"}
    if {[dict get $decision code] != 5} {error "code read as [dict get $decision code]"}
}
test decisions_own_y2_subtracts {
    set decision [first_decision {y2ep 1.0 y2en 0.9} e]
    near [dict get $decision v] -0.1 1e-9 "v"
    if {[dict get $decision expected] != 3} {error "Q(-0.1 V) is [dict get $decision expected]"}
}
test decisions_other_y2_counts_twice {
    set decision [first_decision {y2op 0.95 y2on 0.85} e]
    near [dict get $decision v] 0.2 1e-9 "v"
}
test decisions_other_dac2_subtracts {
    set decision [first_decision {dac2op 1.0 dac2on 0.8} e]
    near [dict get $decision v] -0.2 1e-9 "v"
}
test decisions_falling_edge_is_odd {
    set values [dict merge {y1op 1.0 y1on 0.8} [thermometer qo 5]]
    set decision [first_decision $values o]
    near [dict get $decision time] 20e-6 1e-8 "edge"
    near [dict get $decision v] 0.2 1e-9 "v"
    set even [first_decision $values e]
    near [dict get $even v] 0.0 1e-9 "even v"
}
test decisions_tally_far_and_near {
    set list [list \
        [dict create code 4 expected 5 distance_lsb 0.25] \
        [dict create code 5 expected 5 distance_lsb 2.0] \
        [dict create code 3 expected 4 distance_lsb 0.05] \
        [dict create code 2 expected 3 distance_lsb 0.6]]
    set tally [decisions::tally $list 0.1]
    if {[dict get $tally off] != 3} {error "off [dict get $tally off]"}
    if {[dict get $tally far] != 2} {error "far [dict get $tally far]"}
    near [dict get $tally worst_lsb] 0.6 1e-12 "worst"
    set tally [decisions::tally [lreverse $list] 0.1]
    near [dict get $tally worst_lsb] 0.6 1e-12 "worst, reversed"
}
test decisions_missing_file {
    fails {decisions::read_table $root/tests/cases/no_such_file.txt {a b}} "*no waveform file*"
}
test decisions_garbled_file {
    fails {decisions::read_table $root/tests/cases/loop_garbled.txt {clk y1ep}} "*unparsed*"
}

source $root/scripts/decisions.tcl
source $root/tests/ideal_loop.tcl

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

# decisions of the ideal loop at a DC input, as the circuit's nodes would give
# them: each path's y1 and y2 just before its strobe
proc ideal_decisions {count vin} {
    foreach path {e o} {
        set y1($path) 0.0
        set y2($path) 0.0
        set last_v($path) 0.0
    }
    set code(e) 4
    set code(o) 3
    set older(e) 4
    set older(o) 3
    set list {}
    for {set m 0} {$m < $count} {incr m} {
        lassign [expr {$m % 2 ? {o e} : {e o}}] p x
        set y1($p) [expr {$y1($p) + 0.5 * ($vin - [ideal_loop::level $older($p)])}]
        set v [expr {$y1($p) - $y2($p) + 2.0 * $last_v($x) - [ideal_loop::level $code($x)]}]
        set decided [ideal_loop::quantize $v]
        lappend list [dict create path $p v $v code $decided y1 $y1($p) y2 $y2($p)]
        set y2($p) [expr {$v}]
        set last_v($p) $v
        set older($p) $code($p)
        set code($p) $decided
    }
    return $list
}

test residuals_ideal_loop_is_zero {
    set result [decisions::residuals [ideal_decisions 40 0.3] 0.3]
    if {[dict get $result steps] != 36} {error "steps [dict get $result steps]"}
    near [dict get $result y1_worst] 0.0 1e-12 "y1 worst"
    near [dict get $result y2_worst] 0.0 1e-12 "y2 worst"
}
test residuals_wrong_input_shows_in_y1 {
    # every y1 step is 0.5 (vin - L), so a model read at 0.2 V is 50 mV off
    set result [decisions::residuals [ideal_decisions 40 0.3] 0.2]
    near [dict get $result y1_worst] 0.05 1e-12 "y1 worst"
    near [dict get $result y2_worst] 0.0 1e-12 "y2 worst"
}
test residuals_y2_sign_flip {
    set list [ideal_decisions 40 0.3]
    set index 21
    set decision [lindex $list $index]
    set flipped [expr {-[dict get $decision y2]}]
    set expected [expr {2.0 * abs([dict get $decision y2])}]
    lset list $index [dict replace $decision y2 $flipped]
    set result [decisions::residuals $list 0.3]
    near [dict get $result y2_worst] $expected 1e-12 "y2 worst"
    near [dict get $result y2_rms] [expr {$expected / 6.0}] 1e-12 "y2 rms over 36 steps"
}
test residuals_worst_in_either_order {
    set list [ideal_decisions 40 0.3]
    foreach {index offset} {10 0.02 11 0.07} {
        set decision [lindex $list $index]
        lset list $index [dict replace $decision y2 [expr {[dict get $decision y2] + $offset}]]
    }
    near [dict get [decisions::residuals $list 0.3] y2_worst] 0.07 1e-12 "worst"
    set list [ideal_decisions 40 0.3]
    foreach {index offset} {10 0.07 11 0.02} {
        set decision [lindex $list $index]
        lset list $index [dict replace $decision y2 [expr {[dict get $decision y2] + $offset}]]
    }
    near [dict get [decisions::residuals $list 0.3] y2_worst] 0.07 1e-12 "worst, swapped"
}
test residuals_too_few_decisions {
    fails {decisions::residuals [lrange [ideal_decisions 40 0.3] 0 3] 0.3} "*fewer than three*"
}
test residuals_missing_field {
    set list [ideal_decisions 10 0.3]
    lset list 4 [dict remove [lindex $list 4] y2]
    fails {decisions::residuals $list 0.3} "*without y2*"
}

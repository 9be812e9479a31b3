source [file join [file dirname [info script]] codes.tcl]

namespace eval decisions {
    variable step 0.8
    variable columns {clk y1ep y1en y1op y1on y2ep y2en y2op y2on
        dac2ep dac2en dac2op dac2on qe1 qe2 qe3 qe4 qe5 qe6 qe7 qo1 qo2 qo3 qo4 qo5 qo6 qo7
        tap4 tap10 tap5 tap9 tap6 tap8 tap7}
}

# wrdata file of time/value pairs, one pair per name in columns
proc decisions::read_table {file names} {
    if {![file exists $file]} {
        error "no waveform file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set width [expr {2 * [llength $names]}]
    set times {}
    set rows {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $width} {
            error "unparsed line in $file: [string range $line 0 80]"
        }
        set row {}
        foreach {time value} $words {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                error "unparsed value in $file: [string range $line 0 80]"
            }
            lappend row $value
        }
        lappend times [lindex $words 0]
        lappend rows $row
    }
    if {[llength $times] < 2} {
        error "waveform file $file holds fewer than two points"
    }
    return [dict create names $names times $times rows $rows]
}

# linear interpolation of a named column at time
proc decisions::at {table name time} {
    set column [lsearch -exact [dict get $table names] $name]
    if {$column < 0} {
        error "no column $name"
    }
    set times [dict get $table times]
    set rows [dict get $table rows]
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "time $time is outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# crossings of a column through level, as {time rise} pairs
proc decisions::edges {table name level} {
    set column [lsearch -exact [dict get $table names] $name]
    if {$column < 0} {
        error "no column $name"
    }
    set found {}
    set previous {}
    foreach time [dict get $table times] row [dict get $table rows] {
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 < $level) != ($value < $level)} {
                set crossing [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
                lappend found [list $crossing [expr {$value >= $level}]]
            }
        }
        set previous [list $time $value]
    }
    return $found
}

# number of thresholds below v
proc decisions::quantize {v thresholds} {
    set code 0
    foreach threshold $thresholds {
        if {$v > $threshold} {
            incr code
        }
    }
    return $code
}

# Each decision of the whole circuit against Q(v), with v read from the loop
# nodes just before the strobe and the thresholds from the ladder taps. The
# even path decides on rising clk edges, the odd path on falling ones.
proc decisions::compare {table vdd from hold} {
    set half [expr {$vdd / 2.0}]
    set lsb [expr {0.4 * 2.0 / 7.0}]
    set pairs {{tap4 tap10} {tap5 tap9} {tap6 tap8} {tap7 tap7} {tap8 tap6} {tap9 tap5} {tap10 tap4}}
    set result {}
    foreach edge [edges $table clk $half] {
        lassign $edge time rise
        if {$time < $from} {
            continue
        }
        set before [expr {$time - 20e-9}]
        set after [expr {$time + $hold}]
        if {$after > [lindex [dict get $table times] end]} {
            break
        }
        if {$rise} {
            lassign {e o} own other
        } else {
            lassign {o e} own other
        }
        set v 0.0
        foreach {name sign} [list y1${own}p 1 y1${own}n -1 y2${own}p -1 y2${own}n 1 \
                                 y2${other}p 2 y2${other}n -2 dac2${other}p -1 dac2${other}n 1] {
            set v [expr {$v + $sign * [at $table $name $before]}]
        }
        set thresholds {}
        foreach pair $pairs {
            lassign $pair p n
            lappend thresholds [expr {[at $table $p $before] - [at $table $n $before]}]
        }
        set code 0
        for {set k 1} {$k <= 7} {incr k} {
            if {[at $table q${own}$k $after] > $half} {
                incr code
            }
        }
        set distance Inf
        foreach threshold $thresholds {
            set distance [expr {min($distance, abs($v - $threshold))}]
        }
        set y1 [expr {[at $table y1${own}p $before] - [at $table y1${own}n $before]}]
        set y2 [expr {[at $table y2${own}p $before] - [at $table y2${own}n $before]}]
        lappend result [dict create time $time path $own v $v code $code \
            expected [quantize $v $thresholds] distance_lsb [expr {$distance / $lsb}] y1 $y1 y2 $y2]
    }
    return $result
}

# decisions off Q(v), and those off by more than margin LSB from any threshold
proc decisions::tally {decisions margin} {
    set off 0
    set far 0
    set worst 0.0
    foreach decision $decisions {
        if {[dict get $decision code] != [dict get $decision expected]} {
            incr off
            set distance [dict get $decision distance_lsb]
            if {$distance > $margin} {
                incr far
            }
            set worst [expr {max($worst, $distance)}]
        }
    }
    return [dict create decisions [llength $decisions] off $off far $far worst_lsb $worst]
}

# Step errors of the two integrators against the loop equations, from the
# nodes at each decision: y1[n] - y1[n-1] = 0.5 (vin - L(c[n-2])) and
# y2[n] = v[n-1], so a wrong gain, leak or sign shows even where every code
# still agrees with Q(v)
proc decisions::residuals {decisions vin} {
    foreach path {e o} {
        set sequence($path) {}
    }
    foreach decision $decisions {
        foreach key {path v code y1 y2} {
            if {![dict exists $decision $key]} {
                error "decision without $key"
            }
        }
        set path [dict get $decision path]
        if {![info exists sequence($path)]} {
            error "unknown path $path"
        }
        lappend sequence($path) $decision
    }
    set y1_worst 0.0
    set y2_worst 0.0
    set sum 0.0
    set count 0
    foreach path {e o} {
        set list $sequence($path)
        if {[llength $list] < 3} {
            error "fewer than three decisions of path $path"
        }
        for {set n 2} {$n < [llength $list]} {incr n} {
            set now [lindex $list $n]
            set last [lindex $list [expr {$n - 1}]]
            set level [codes::level [dict get [lindex $list [expr {$n - 2}]] code]]
            set y1_error [expr {[dict get $now y1] - [dict get $last y1] - 0.5 * ($vin - $level)}]
            set y2_error [expr {[dict get $now y2] - [dict get $last v]}]
            set y1_worst [expr {max($y1_worst, abs($y1_error))}]
            set y2_worst [expr {max($y2_worst, abs($y2_error))}]
            set sum [expr {$sum + $y2_error * $y2_error}]
            incr count
        }
    }
    return [dict create steps $count y1_worst $y1_worst y2_worst $y2_worst \
        y2_rms [expr {sqrt($sum / $count)}]]
}

package require math::linearalgebra

namespace eval codes {
    variable full_scale 0.8
    variable sample_rate 32000.0
    variable band 1000.0
}

# the differential input amplitude in volts of a sine at dbfs against full scale
proc codes::amplitude {dbfs} {
    variable full_scale
    if {![string is double -strict $dbfs]} {
        error "level $dbfs is not a number of dBFS"
    }
    return [expr {$full_scale * 10 ** ($dbfs / 20.0)}]
}

# code to input-referred level, L(c) = (2c - 7)/7 x full scale
proc codes::level {code} {
    variable full_scale
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "code $code is not 0..7"
    }
    return [expr {(2.0 * $code - 7.0) / 7.0 * $full_scale}]
}

# wrdata file of time/value column pairs, one row per decision:
# code0 code1 code2 path valid, read as logic levels against vdd/2
proc codes::read_stream {file vdd} {
    if {![file exists $file]} {
        error "no code file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set stream {}
    set threshold [expr {$vdd / 2.0}]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 10} {
            error "unparsed line in $file: $line"
        }
        set bits {}
        foreach {time value} $words {
            if {![string is double -strict $value]} {
                error "unparsed value in $file: $line"
            }
            lappend bits [expr {$value > $threshold}]
        }
        lassign $bits b0 b1 b2 path valid
        lappend stream [list [expr {$b0 + 2 * $b1 + 4 * $b2}] $path $valid]
    }
    if {[llength $stream] == 0} {
        error "code file $file is empty"
    }
    return $stream
}

# the first count codes from the first valid one, as levels
proc codes::valid_levels {stream count} {
    set levels {}
    set started 0
    foreach entry $stream {
        lassign $entry code path valid
        if {$valid} {
            set started 1
        } elseif {$started} {
            error "valid fell after [llength $levels] codes"
        }
        if {$started} {
            lappend levels [level $code]
            if {[llength $levels] == $count} {
                return $levels
            }
        }
    }
    error "only [llength $levels] valid codes, $count needed"
}

proc codes::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# four-term Blackman-Harris
proc codes::window {count} {
    set pi [expr {acos(-1)}]
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {2.0 * $pi * $n / ($count - 1)}]
        lappend weights [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2 * $x) - 0.01168 * cos(3 * $x)}]
    }
    return $weights
}

# Window-weighted least-squares fit of a cos + b sin + c at a known frequency.
# An unweighted fit over a short record lets the shaped noise above the band
# leak into the fitted amplitude, which reads the SNDR many dB low.
proc codes::sine_fit {values frequency} {
    variable sample_rate
    set count [llength $values]
    if {$count < 16} {
        error "sine fit needs at least 16 samples, got $count"
    }
    set step [expr {2.0 * acos(-1) * $frequency / $sample_rate}]
    set weights [window $count]
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    set n 0
    foreach value $values weight $weights {
        set basis [list [expr {cos($step * $n)}] [expr {sin($step * $n)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + $weight * [lindex $basis $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight * [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
        incr n
    }
    if {[catch {math::linearalgebra::solveGauss $matrix $vector} solution]} {
        error "singular fit"
    }
    lassign $solution a b c
    set residual {}
    set n 0
    foreach value $values {
        lappend residual [expr {$value - $a * cos($step * $n) - $b * sin($step * $n) - $c}]
        incr n
    }
    return [dict create amplitude [expr {hypot($a, $b)}] offset $c residual $residual]
}

# power of a record between 0 and the band edge, from its windowed DFT,
# scaled so that white noise of variance s reads s x band / (rate / 2)
proc codes::band_power {values} {
    variable sample_rate
    variable band
    set count [llength $values]
    set weights [window $count]
    set gain 0.0
    foreach weight $weights {
        set gain [expr {$gain + $weight * $weight}]
    }
    set last [expr {int(floor($band * $count / $sample_rate + 1e-9))}]
    set pi [expr {acos(-1)}]
    set power 0.0
    for {set k 0} {$k <= $last} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $values weight $weights {
            set angle [expr {2.0 * $pi * $k * $n / $count}]
            set real [expr {$real + $weight * $value * cos($angle)}]
            set imaginary [expr {$imaginary - $weight * $value * sin($angle)}]
            incr n
        }
        set share [expr {$k == 0 ? 1.0 : 2.0}]
        set power [expr {$power + $share * ($real * $real + $imaginary * $imaginary) / ($count * $gain)}]
    }
    return $power
}

# SNDR over the band: fitted sine power against the in-band residual
proc codes::sndr_db {values frequency} {
    set fit [sine_fit $values $frequency]
    set signal [expr {[dict get $fit amplitude] ** 2 / 2.0}]
    set noise [band_power [dict get $fit residual]]
    if {$noise <= 0.0} {
        error "no in-band residual"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

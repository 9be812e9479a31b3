namespace eval ideal_loop {}

proc ideal_loop::level {code} {
    return [expr {(2.0 * $code - 7.0) / 7.0 * 0.8}]
}

proc ideal_loop::quantize {v} {
    set code 0
    for {set k 1} {$k <= 7} {incr k} {
        if {$v > (2.0 * $k - 8.0) / 7.0 * 0.4} {
            incr code
        }
    }
    return $code
}

# codes of the interleaved stream for vin(m), m counting decisions of both
# paths at 32 kS/s; the even path decides at even m
proc ideal_loop::run {count amplitude frequency {phase 0.0} {offset 0.0}} {
    set step [expr {2.0 * acos(-1) * $frequency / 32000.0}]
    foreach path {0 1} {
        set y1($path) 0.0
        set y2($path) 0.0
        set u($path) 0.0
        set code($path) [expr {4 - $path}]
        set older($path) [expr {4 - $path}]
        set sampled($path) 0.0
        set last_v($path) 0.0
    }
    set stream {}
    for {set m 0} {$m < $count} {incr m} {
        set p [expr {$m % 2}]
        set x [expr {1 - $p}]

        # phase B: integ1 integrates the input sampled a half period ago
        set y1($p) [expr {$y1($p) + 0.5 * ($sampled($p) - [level $older($p)])}]

        # y2 of the other path after its integration equals its last v
        set y2x $last_v($x)
        set v [expr {$y1($p) - $y2($p) + 2.0 * $y2x - [level $code($x)]}]
        set u($p) [expr {$y1($p) + 2.0 * $y2x - [level $code($x)]}]
        set decided [quantize $v]
        set last_v($p) $v

        # phase A: integ2 integrates by its chopped feedback, integ1 samples
        set y2($p) [expr {$u($p) - $y2($p)}]
        set sampled($p) [expr {$offset + $amplitude * sin($step * $m + $phase)}]
        set older($p) $code($p)
        set code($p) $decided
        lappend stream $decided
    }
    return $stream
}

# Windowed spectrum of a code record and its spurious-free dynamic range

source [file join [file dirname [info script]] codes.tcl]

namespace eval spectrum {}

# power of DFT bins 0..last of the Blackman-Harris windowed record, each by
# the Goertzel recursion, scaled so that a full-record sine of amplitude a
# sums to a^2/2 over its main lobe
proc spectrum::bins {values last} {
    set count [llength $values]
    if {$count < 64} {
        error "spectrum needs at least 64 samples, got $count"
    }
    if {$last < 0 || $last >= $count / 2} {
        error "bin $last is outside the record"
    }
    set weights [codes::window $count]
    set gain 0.0
    set weighted {}
    foreach value $values weight $weights {
        set gain [expr {$gain + $weight * $weight}]
        lappend weighted [expr {$value * $weight}]
    }
    set pi [expr {acos(-1)}]
    set powers {}
    for {set k 0} {$k <= $last} {incr k} {
        set coefficient [expr {2.0 * cos(2.0 * $pi * $k / $count)}]
        set previous 0.0
        set older 0.0
        foreach value $weighted {
            set current [expr {$value + $coefficient * $previous - $older}]
            set older $previous
            set previous $current
        }
        set magnitude [expr {$previous * $previous + $older * $older - $coefficient * $previous * $older}]
        set share [expr {$k == 0 ? 1.0 : 2.0}]
        lappend powers [expr {$share * $magnitude / ($count * $gain)}]
    }
    return $powers
}

# SFDR in dBc over the bins up to the band edge: the carrier is the largest
# sum of nine neighbouring bins, and the worst spur the largest such sum at
# least nine bins from the carrier and from DC
proc spectrum::sfdr_dbc {values} {
    set count [llength $values]
    set last [expr {int(floor($codes::band * $count / $codes::sample_rate))}]
    set powers [bins $values $last]
    set sums {}
    for {set k 0} {$k <= $last} {incr k} {
        set sum 0.0
        for {set j [expr {max(0, $k - 4)}]} {$j <= min($last, $k + 4)} {incr j} {
            set sum [expr {$sum + [lindex $powers $j]}]
        }
        lappend sums $sum
    }
    set carrier 0
    for {set k 9} {$k <= $last} {incr k} {
        if {[lindex $sums $k] > [lindex $sums $carrier] || $carrier < 9} {
            set carrier $k
        }
    }
    set spur 0.0
    for {set k 9} {$k <= $last} {incr k} {
        if {abs($k - $carrier) >= 9 && [lindex $sums $k] > $spur} {
            set spur [lindex $sums $k]
        }
    }
    if {$spur <= 0.0} {
        error "no spur bins in the band"
    }
    return [expr {10.0 * log10([lindex $sums $carrier] / $spur)}]
}

# SNDR over the band as codes::sndr_db, with the in-band residual power summed
# from Goertzel bins, which is several times faster for long records
proc spectrum::sndr_db {values frequency} {
    set fit [codes::sine_fit $values $frequency]
    set signal [expr {[dict get $fit amplitude] ** 2 / 2.0}]
    set last [expr {int(floor($codes::band * [llength $values] / $codes::sample_rate + 1e-9))}]
    set noise [tcl::mathop::+ {*}[bins [dict get $fit residual] $last]]
    if {$noise <= 0.0} {
        error "no in-band residual"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

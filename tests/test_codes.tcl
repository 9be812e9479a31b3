source $root/scripts/codes.tcl
source $root/tests/ideal_loop.tcl

proc uniform_noise {count amplitude seed} {
    expr {srand($seed)}
    set noise {}
    for {set n 0} {$n < $count} {incr n} {
        lappend noise [expr {$amplitude * (2.0 * rand() - 1.0)}]
    }
    return $noise
}

proc sine {count amplitude frequency {offset 0.0} {phase 0.4}} {
    set step [expr {2.0 * acos(-1) * $frequency / 32000.0}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$offset + $amplitude * sin($step * $n + $phase)}]
    }
    return $values
}

# levels
test level_ends {
    near [codes::level 0] -0.8 1e-12 "L(0)"
    near [codes::level 7] 0.8 1e-12 "L(7)"
    near [codes::level 4] [expr {0.8 / 7}] 1e-12 "L(4)"
}
test amplitude_known {
    near [codes::amplitude 0] 0.8 1e-12 "0 dBFS"
    near [codes::amplitude -6.0206] 0.4 1e-5 "-6.02 dBFS"
    near [codes::amplitude -3] 0.56635 1e-5 "-3 dBFS"
}
test amplitude_refuses_text {
    fails {codes::amplitude -3dB} "*not a number*"
}
test level_refuses_range {
    fails {codes::level 8} "*not 0..7*"
}

# code file
test stream_bit_order {
    set stream [codes::read_stream $root/tests/cases/codes_bits.txt 1.8]
    if {[lindex $stream 0] ne {3 0 0}} {error "first row read as [lindex $stream 0]"}
    if {[lindex $stream 1] ne {6 1 1}} {error "second row read as [lindex $stream 1]"}
}
test stream_threshold_follows_vdd {
    set stream [codes::read_stream $root/tests/cases/codes_bits.txt 4.0]
    if {[lindex $stream 1] ne {0 0 0}} {error "second row at vdd 4 read as [lindex $stream 1]"}
}
test stream_missing_file {
    fails {codes::read_stream $root/tests/cases/no_such_file.txt 1.8} "*no code file*"
}
test stream_empty_file {
    fails {codes::read_stream $root/tests/cases/codes_empty.txt 1.8} "*empty*"
}
test stream_garbled_line {
    fails {codes::read_stream $root/tests/cases/codes_garbled.txt 1.8} "*unparsed*"
}
test stream_short_line {
    fails {codes::read_stream $root/tests/cases/codes_short.txt 1.8} "*unparsed*"
}

# mean from valid
test mean_starts_at_valid {
    set stream {}
    for {set n 0} {$n < 10} {incr n} {lappend stream [list 7 [expr {$n % 2}] 0]}
    for {set n 0} {$n < 20} {incr n} {lappend stream [list [expr {3 + $n % 2}] [expr {$n % 2}] 1]}
    near [codes::mean [codes::valid_levels $stream 20]] 0.0 1e-12 "mean from valid"
}
test mean_takes_count {
    set stream {}
    for {set n 0} {$n < 4} {incr n} {lappend stream [list 5 0 1]}
    for {set n 0} {$n < 4} {incr n} {lappend stream [list 0 0 1]}
    near [codes::mean [codes::valid_levels $stream 4]] [codes::level 5] 1e-12 "mean of the first four"
}
test mean_short_record {
    fails {codes::valid_levels {{3 0 1} {4 1 1}} 3} "*only 2 valid*"
}
test mean_valid_falls {
    fails {codes::valid_levels {{3 0 1} {4 1 0} {4 1 1}} 3} "*valid fell*"
}
test mean_of_nothing {
    fails {codes::mean {}} "*nothing*"
}

# sine fit
test fit_amplitude_and_offset {
    set fit [codes::sine_fit [sine 512 0.5657 200.0 0.013] 200.0]
    near [dict get $fit amplitude] 0.5657 1e-6 "amplitude"
    near [dict get $fit offset] 0.013 1e-6 "offset"
}
test fit_sign_of_offset {
    set fit [codes::sine_fit [sine 512 0.3 200.0 -0.02 2.0] 200.0]
    near [dict get $fit offset] -0.02 1e-6 "offset"
}
test fit_too_short {
    fails {codes::sine_fit {0.1 0.2 0.3} 200.0} "*at least 16*"
}

# in-band SNDR
test sndr_white_noise {
    set count 4096
    set amplitude 0.5
    set noise [uniform_noise $count 0.01 11]
    set values [lmap s [sine $count $amplitude 200.0] e $noise {expr {$s + $e}}]
    set variance [expr {0.01 ** 2 / 3.0}]
    set expected [expr {10 * log10(($amplitude ** 2 / 2) / ($variance * 257.0 / $count))}]
    near [codes::sndr_db $values 200.0] $expected 1.0 "SNDR with white noise"
}
test sndr_shaped_noise {
    # second-order shaped noise, (1 - z^-1)^2, whose in-band power is
    # variance / pi x integral of (2 sin(w/2))^4 from 0 to the band edge
    set count 4096
    set amplitude 0.5
    set white [uniform_noise [expr {$count + 2}] 0.05 23]
    set shaped {}
    for {set n 2} {$n < $count + 2} {incr n} {
        lappend shaped [expr {[lindex $white $n] - 2 * [lindex $white $n-1] + [lindex $white $n-2]}]
    }
    set values [lmap s [sine $count $amplitude 200.0] e $shaped {expr {$s + $e}}]
    set edge [expr {2 * acos(-1) * 1000.0 / 32000.0}]
    set steps 1000
    set integral 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set w [expr {($k + 0.5) * $edge / $steps}]
        set integral [expr {$integral + (2 * sin($w / 2)) ** 4 * $edge / $steps}]
    }
    set inband [expr {0.05 ** 2 / 3.0 * $integral / acos(-1)}]
    set expected [expr {10 * log10(($amplitude ** 2 / 2) / $inband)}]
    near [codes::sndr_db $values 200.0] $expected 1.5 "SNDR with shaped noise"
}
test sndr_ideal_loop_short_records {
    # 512-code windows of an ideal loop at -3 dBFS against its long record
    set amplitude [expr {0.8 * 10 ** (-3 / 20.0)}]
    set stream [ideal_loop::run 6600 $amplitude 200.0 0.3]
    set levels [lmap code [lrange $stream 200 end] {ideal_loop::level $code}]
    set long [codes::sndr_db [lrange $levels 0 4095] 200.0]
    set figures {}
    for {set start 0} {$start + 512 <= [llength $levels]} {incr start 128} {
        lappend figures [codes::sndr_db [lrange $levels $start $start+511] 200.0]
    }
    set figures [lsort -real $figures]
    set median [lindex $figures [expr {[llength $figures] / 2}]]
    if {abs($median - $long) > 2.0} {error "median $median against long record $long"}
    if {[lindex $figures 0] < 60.0} {error "lowest window reads [lindex $figures 0]"}
    if {$long < 70.0} {error "long record reads $long"}
}
test sndr_pure_sine {
    set figure [codes::sndr_db [sine 512 0.5 200.0] 200.0]
    if {$figure < 150.0} {error "a pure sine reads $figure dB"}
}
test sndr_amplitude_halved {
    # the same noise under half the sine must read 6 dB lower
    set noise [uniform_noise 4096 0.01 5]
    set full [codes::sndr_db [lmap s [sine 4096 0.5 200.0] e $noise {expr {$s + $e}}] 200.0]
    set half [codes::sndr_db [lmap s [sine 4096 0.25 200.0] e $noise {expr {$s + $e}}] 200.0]
    near [expr {$full - $half}] 6.02 0.1 "SNDR step for half the amplitude"
}

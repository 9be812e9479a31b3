source $root/scripts/model_bench.tcl
source $root/scripts/model_dc.tcl
source $root/scripts/model_sine.tcl

set model_folder [file join $root build tests model]
file mkdir $model_folder
set model_binary [model::build $model_folder]

proc model_codes {stream} {
    return [lmap entry $stream {lindex $entry 0}]
}

# overload of 1.5 V for 60 decisions at a DC input of 0.2 V: the clear trips,
# valid returns once the overload is gone, and the loop restarts from zero, so
# its codes after the last clear are those of a fresh start
test model_overload_restart {
    global model_binary model_folder
    set fresh [model::run $model_binary $model_folder fresh [dict create level 0.2 decisions 800]]
    set overload [model::run $model_binary $model_folder overload \
        [dict create level 0.2 decisions 800 overload_from 200 overload_to 260 overload_level 1.5]]
    if {[dict get $overload valid_falls] == 0} {
        error "the overload tripped no clear"
    }
    set stream [dict get $overload stream]
    set release [dict get $overload clear_release]
    if {$release < 260} {
        error "last clear released at decision $release, inside the overload"
    }
    if {[lindex $stream end 2] != 1} {
        error "valid did not return after the overload"
    }
    set start [dict get $fresh clear_release]
    set reference [dict get $fresh stream]
    if {[lindex $stream $release 1] != [lindex $reference $start 1]} {
        error "the clears release on different paths, so the streams can't be compared"
    }
    set after [model_codes [lrange $stream $release [expr {$release + 255}]]]
    set expected [model_codes [lrange $reference $start [expr {$start + 255}]]]
    if {$after ne $expected} {
        error "codes after the overload clear differ from a fresh start"
    }
    if {[lsearch -exact -index 2 [lrange $stream $release end] 0] >= 0 && [lindex $stream [expr {$release + 24}] 2] != 1} {
        error "valid is not high 24 codes after the clear"
    }
}

# the ideal model against the loop equations of tests/ideal_loop.tcl
test model_ideal_sqnr {
    global model_binary model_folder
    lassign [model_bench::record $model_binary $model_folder ideal [dict create] -3.0 4096] levels result
    near [codes::sndr_db $levels 200.0] 72.0 1.5 "ideal SQNR"
}
test model_dc_mean {
    global model_binary model_folder
    foreach level {-0.5 0.2} {
        set result [model::run $model_binary $model_folder dc [dict create level $level decisions 400]]
        near [codes::mean [model::valid_levels [dict get $result stream] 256]] $level 2e-3 "mean at $level V"
    }
}

# a comparator offset of one LSB at v moves the transition it owns
test model_offset_sign {
    global model_binary model_folder
    set base [model::run $model_binary $model_folder offset0 [dict create level 0.0 decisions 400]]
    set shifted [model::run $model_binary $model_folder offset1 [dict create level 0.0 decisions 400 offset_e4 0.1 offset_o4 0.1]]
    set before [codes::mean [model::valid_levels [dict get $base stream] 256]]
    set after [codes::mean [model::valid_levels [dict get $shifted stream] 256]]
    if {abs($after - $before) > 0.02} {
        error "an offset inside the loop moved the mean by [expr {$after - $before}] V"
    }
    if {[dict get $shifted largest_v] <= [dict get $base largest_v]} {
        error "an offset of 0.1 V did not widen v"
    }
}

# finite gain of 10 leaks the integrators, which must cost many dB
test model_finite_gain {
    global model_binary model_folder
    lassign [model_bench::record $model_binary $model_folder leaky [dict create gain1 10 gain2 10] -3.0 4096] levels result
    set sndr [codes::sndr_db $levels 200.0]
    if {$sndr > 60.0} {
        error "a gain of 10 still reads $sndr dB"
    }
}

test model_dc_proc {
    global model_folder
    set corner [dict create gain1_db 63.0 gain2_db 63.0 settle_pct 0.001 clip 1.4 \
        sample_noise 0.0 y1_noise 0.0 y2_noise 0.0]
    near [model_dc::mean $model_folder 0.2 $corner] 0.2 2e-3 "model dc mean"
    near [model_dc::mean $model_folder -0.5 $corner] -0.5 2e-3 "model dc mean"
    fails {model_dc::mean $model_folder 0.9 $corner} "*outside full scale*"
}

test model_stream_garbled {
    fails {model::read_stream $root/tests/cases/model_codes_garbled.txt} "*unparsed line*"
    fails {model::read_stream $root/tests/cases/no_such_file.txt} "*no model code file*"
    fails {model::read_stream $root/tests/cases/codes_empty.txt} "*empty*"
}

# one carrier and two spurs, the larger one above and then below the carrier
test spectrum_sfdr {
    foreach {low high expected} {0.0004 0.004 40.0 0.004 0.0004 40.0} {
        set values {}
        for {set n 0} {$n < 4096} {incr n} {
            lappend values [expr {0.4 * sin(2 * acos(-1) * 200.3 * $n / 32000.0)
                + $low * sin(2 * acos(-1) * 71.1 * $n / 32000.0)
                + $high * sin(2 * acos(-1) * 600.7 * $n / 32000.0 + 0.3)}]
        }
        near [spectrum::sfdr_dbc $values] $expected 0.2 "SFDR"
    }
    fails {spectrum::sfdr_dbc {0.1 0.2}} "*at least 64*"
}

test model_bench_sigma {
    near [model_bench::sigma {1.0 3.0 5.0}] 2.0 1e-12 "sigma"
    if {[model_bench::cpu_seconds] <= 0.0} {
        error "no CPU time"
    }
}

test blocks_header_seed {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) $root/tests/cases/model_header.spice
    set env(SIGNOFF_NETLIST) $root/tests/cases/model_header.spice
    set text [blocks::header 7]
    array unset env SIGNOFF_*
    array set env $saved
    if {![string match "*MC_MM_SWITCH=1*" $text] || ![string match "*seed=7 *" $text]} {
        error "mismatch or seed not set: $text"
    }
}
test blocks_header_missing {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set failed [catch {blocks::header} message]
    array set env $saved
    if {!$failed || ![string match "*SIGNOFF_HEADER is not set*" $message]} {
        error "no error for a missing header: $message"
    }
}

# the Goertzel SNDR reads exactly what codes::sndr_db reads
test spectrum_sndr_matches_codes {
    set levels [lmap code [ideal_loop::run 1024 0.5657 200.0] {ideal_loop::level $code}]
    near [spectrum::sndr_db $levels 200.0] [codes::sndr_db $levels 200.0] 1e-6 "SNDR"
    fails {spectrum::sndr_db [lrange $levels 0 9] 200.0} "*at least 16*"
}

source $root/scripts/model_plots.tcl

test sweep_parameters {
    set parameters [model_sweep::read_parameters $root/tests/cases/model_parameters.txt]
    near [dict get $parameters gain1] 1464.5 1e-9 "gain1"
    near [dict get $parameters offset_e4] -0.0025 1e-12 "offset_e4"
    fails {model_sweep::read_parameters $root/tests/cases/model_parameters_garbled.txt} "*unparsed line*"
    fails {model_sweep::read_parameters $root/tests/cases/no_such_file.txt} "*no parameter file*"
    fails {model_sweep::read_parameters $root/tests/cases/codes_empty.txt} "*empty*"
}

# a point with the clear fails only when an overload clear trips
test sweep_point {
    global model_binary model_folder
    set point [model_sweep::point $model_binary $model_folder [dict create] -6.0 1]
    if {[dict get $point failed] || [dict get $point sndr] < 66.0} {
        error "the ideal model at -6 dBFS reads $point"
    }
    set point [model_sweep::point $model_binary $model_folder [dict create] 1.0 1]
    if {![dict get $point failed] || [dict get $point sndr] ne ""} {
        error "the ideal model at +1 dBFS did not fail: $point"
    }
}

test plots_sweep_garbled {
    fails {model_plots::sndr $root/tests/cases/model_sweep_garbled.txt [file join $root build tests] x.png} "*unparsed sweep row*"
    fails {model_plots::sndr $root/tests/cases/no_such_table.txt [file join $root build tests] x.png} "*no sweep table*"
}

test blocks_header_nominal {
    global env
    set saved [array get env SIGNOFF_*]
    set file [file join $root build tests header_mismatch.spice]
    set channel [open $file w]
    puts $channel ".param MC_MM_SWITCH=1\n.option seed=3 reltol=1e-3"
    close $channel
    set env(SIGNOFF_HEADER) $file
    set env(SIGNOFF_NETLIST) $file
    set text [blocks::header]
    array unset env SIGNOFF_*
    array set env $saved
    if {![string match "*MC_MM_SWITCH=0*" $text]} {
        error "mismatch left on: $text"
    }
}

# the tt figures of the model bench: kT/C of 92.10 and 130.24 uV, OTA output
# noise of 359.40 and 288.07 uV
test blocks_noise_estimates {
    set noise [blocks::noise_estimates [expr {92.10e-6 ** 2}] [expr {130.24e-6 ** 2}] 359.40e-6 288.07e-6]
    near [dict get $noise sample_noise] 278.49e-6 0.05e-6 "sampled input noise"
    near [dict get $noise y1_noise] 191.68e-6 0.05e-6 "y1 noise"
    near [dict get $noise y2_noise] 500.23e-6 0.05e-6 "y2 noise"
}

# the sine bench's model record on near-ideal blocks: 512 codes of the full
# -3 dBFS amplitude, shaped like the ideal loop's
test model_sine_record {
    global model_folder
    set corner [dict create gain1_db 120.0 gain2_db 120.0 settle_pct 0.0 clip 1.4]
    set levels [model_sine::levels $model_folder $corner]
    if {[llength $levels] != 512} {
        error "[llength $levels] levels"
    }
    near [dict get [codes::sine_fit $levels 200.0] amplitude] [expr {0.8 * 10 ** (-3 / 20.0)}] 0.006 "fitted amplitude"
    set sndr [codes::sndr_db $levels 200.0]
    if {$sndr < 62.0 || $sndr > 80.0} {
        error "the model's record reads $sndr dB"
    }
}
test model_sine_missing_gain {
    global model_folder
    fails {model_sine::levels $model_folder [dict create gain2_db 120.0 settle_pct 0.0 clip 1.4]} "*gain1_db*"
}

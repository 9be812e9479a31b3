# Model bench: the blocks at the corner, then the real-number model with DWA
# at -3 dBFS and 200 Hz over fixed-seed draws of offsets and mismatch. With
# the argument mismatch it runs one draw, at the sample's own seed, at -6 dBFS
# and prints SFDR.

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model_bench {
    variable seeds {1 2 3}
    variable frequency 200.0
    variable record 16384
}

# one sine record from valid; returns {levels figures}
proc model_bench::record {binary folder name parameters dbfs count} {
    variable frequency
    dict set parameters amplitude [codes::amplitude $dbfs]
    dict set parameters frequency $frequency
    dict set parameters decisions [expr {$count + 100}]
    set result [model::run $binary $folder $name $parameters]
    if {[dict get $result valid_falls] > 0} {
        error "$name: valid fell during the record (an overload clear)"
    }
    return [list [model::valid_levels [dict get $result stream] $count] $result]
}

# CPU seconds of this process and of every child it has waited for
proc model_bench::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 2}] end]]
    if {[llength $fields] < 15} {
        error "unparsed /proc/self/stat"
    }
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

proc model_bench::print {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

proc model_bench::main {mode} {
    variable seeds
    variable frequency
    variable record
    global env
    set folder $env(SIGNOFF_DIR)

    set corner [blocks::corner $folder [expr {$mode ne "mismatch"}]]
    set seconds [dict get $corner seconds]
    print ota1_gain_db [dict get $corner gain1_db] %.3f
    print ota2_gain_db [dict get $corner gain2_db] %.3f
    if {$mode ne "mismatch"} {
        print settle_error_pct [dict get $corner settle_pct] %.6f
    }
    print ota1_noise_uv [expr {1e6 * [dict get $corner ota1_noise]}] %.2f
    print ota2_noise_uv [expr {1e6 * [dict get $corner ota2_noise]}] %.2f
    print cs_ktc_uv [expr {1e6 * sqrt([dict get $corner cs_ktc])}] %.2f
    print c1_ktc_uv [expr {1e6 * sqrt([dict get $corner c1_ktc])}] %.2f
    print estimate_sample_noise_uv [expr {1e6 * [dict get $corner sample_noise]}] %.2f
    print estimate_y1_noise_uv [expr {1e6 * [dict get $corner y1_noise]}] %.2f
    print estimate_y2_noise_uv [expr {1e6 * [dict get $corner y2_noise]}] %.2f
    print clip_v [dict get $corner clip] %.3f

    set binary [model::build $folder]

    if {$mode eq "mismatch"} {
        if {![string is integer -strict $env(SIGNOFF_SEED)]} {
            error "the mismatch bench needs a sample seed"
        }
        set draw [blocks::draw $folder $env(SIGNOFF_SEED)]
        set seconds [expr {$seconds + [dict get $draw seconds]}]
        # SFDR without the noise estimates: with them, the largest sum of nine
        # bins over a 16,384-code record is a noise peak near 76 dBc
        set parameters [blocks::parameters $corner $draw 0]
        lassign [record $binary $folder sfdr $parameters -6.0 16384] levels result
        print sfdr_dbc [spectrum::sfdr_dbc $levels] %.2f
        set parameters [blocks::parameters $corner $draw]
        dict set parameters seed $env(SIGNOFF_SEED)
        lassign [record $binary $folder sndr $parameters -3.0 $record] levels result
        print sndr_db [spectrum::sndr_db $levels $frequency] %.2f
        print ngspice_cpu_minutes [expr {$seconds / 60.0}] %.2f
        print cpu_minutes [expr {[cpu_seconds] / 60.0}] %.2f
        return
    }

    # the ideal loop, then every draw with and without noise
    lassign [record $binary $folder ideal [dict create] -3.0 $record] levels result
    print ideal_sqnr_db [spectrum::sndr_db $levels $frequency] %.2f
    set lowest ""
    set lowest_quiet ""
    foreach seed $seeds {
        set draw [blocks::draw $folder $seed]
        set seconds [expr {$seconds + [dict get $draw seconds]}]
        set offsets [lmap key [dict keys $draw offset_*] {expr {1000.0 * [dict get $draw $key]}}]
        print offset_sigma_mv_seed$seed [sigma $offsets] %.3f

        set parameters [blocks::parameters $corner $draw]
        dict set parameters seed $seed
        write_parameters [file join $folder parameters_seed$seed.txt] $parameters \
            "model bench at $env(SIGNOFF_CORNER), draw seed $seed"
        lassign [record $binary $folder seed$seed $parameters -3.0 $record] levels result
        set sndr [spectrum::sndr_db $levels $frequency]
        print sndr_db_seed$seed $sndr %.2f
        print largest_v_seed$seed [dict get $result largest_v] %.4f
        print extreme_share_seed$seed [dict get $result extreme_share] %.5f
        if {$lowest eq "" || $sndr < $lowest} {
            set lowest $sndr
        }

        lassign [record $binary $folder quiet$seed [blocks::parameters $corner $draw 0] -3.0 $record] levels result
        set sqnr [spectrum::sndr_db $levels $frequency]
        print sqnr_db_seed$seed $sqnr %.2f
        if {$lowest_quiet eq "" || $sqnr < $lowest_quiet} {
            set lowest_quiet $sqnr
        }
    }
    print sndr_db $lowest %.2f
    print sqnr_db $lowest_quiet %.2f
    print record_codes $record %d
    print ngspice_cpu_minutes [expr {$seconds / 60.0}] %.2f
    print cpu_minutes [expr {[cpu_seconds] / 60.0}] %.2f
}

# the plusargs of one model run as key value lines, for the sweep
proc model_bench::write_parameters {file parameters title} {
    set channel [open $file w]
    puts $channel "# $title"
    dict for {key value} $parameters {
        puts $channel "$key $value"
    }
    close $channel
}

proc model_bench::sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model_bench::main [lindex $argv 0]
}

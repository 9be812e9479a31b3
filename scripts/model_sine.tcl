# The model at the sine bench's input from the same start as the transistor
# record: -3 dBFS at 200 Hz, rst_n released on the fourth lclk edge, and the
# SNDR of the 512 codes from valid. It runs with the corner's block figures
# and without mismatch or noise, as the transistor run has neither.

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]

namespace eval model_sine {
    variable frequency 200.0
    variable record 512
}

# the input in volts, differential, of the model and of the sine bench
proc model_sine::amplitude {} {
    return [codes::amplitude -3]
}

# the model's sample k is taken at the clock edge at 15 us + k x 31.25 us, so
# its sine starts at the phase that the bench's sine reaches at 15 us
proc model_sine::levels {folder corner} {
    variable frequency
    variable record
    set parameters [blocks::parameters $corner "" 0]
    dict set parameters amplitude [amplitude]
    dict set parameters frequency $frequency
    dict set parameters phase [expr {2.0 * acos(-1.0) * $frequency * 15e-6}]
    dict set parameters decisions [expr {$record + 200}]
    dict set parameters reset_decisions 3
    set result [model::run [model::build $folder] $folder model_sine $parameters]
    if {[dict get $result valid_falls] > 0} {
        error "valid fell during the model's record (an overload clear)"
    }
    return [model::valid_levels [dict get $result stream] $record]
}

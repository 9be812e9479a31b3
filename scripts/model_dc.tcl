# The model at a DC input from the same start as the transistor dc bench:
# rst_n released on the fourth lclk edge, the clear after reset, valid, then
# the mean of 256 codes from valid referred to the input. The model runs with
# the corner's block figures and without mismatch or noise, as the transistor
# run has neither.

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]

namespace eval model_dc {}

# mean in volts; corner is a dict from blocks::corner, simulated here when empty
proc model_dc::mean {folder vin {corner ""}} {
    if {![string is double -strict $vin] || abs($vin) > $codes::full_scale} {
        error "input $vin is outside full scale"
    }
    if {$corner eq ""} {
        set corner [blocks::corner $folder]
    }
    set parameters [blocks::parameters $corner "" 0]
    dict set parameters level $vin
    dict set parameters decisions 400
    dict set parameters reset_decisions 3
    set result [model::run [model::build $folder] $folder model_dc $parameters]
    return [codes::mean [model::valid_levels [dict get $result stream] 256]]
}

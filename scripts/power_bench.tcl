# Supply and reference power of the whole circuit at a mid-scale input, each
# kind of block on its own supply, over four path periods once the clear
# after reset has released

source [file join [file dirname [info script]] whole_circuit.tcl]

set folder $env(SIGNOFF_DIR)
set blocks {bias ladder clkgen logic integ1 integ2 quantizer}
set from 1.25e-3
set to 1.5e-3

set measures {}
foreach block $blocks {
    set source V[string toupper [string index $block 0]][string range $block 1 end]
    append measures "meas tran i_$block avg i($source) from=$from to=$to\n"
    append measures "let i_${block}_ua = -1e6 * i_$block\nprint i_${block}_ua\n"
}
set body [format {
Vinp vinp_source 0 0.9
Vinn vinn_source 0 0.9
.tran 1u %g 0 2u uic

.control
set num_threads=1
set xtrtol=7
run
%s
meas tran i_vrefp avg i(Vrefp) from=%g to=%g
meas tran i_vrefn avg i(Vrefn) from=%g to=%g
let supply_uw = %s * -1e6 * (i_bias + i_ladder + i_clkgen + i_logic + i_integ1 + i_integ2 + i_quantizer)
let reference_uw = 1e6 * (abs(%s * i_vrefp) + abs(%s * i_vrefn))
let total_uw = supply_uw + reference_uw
print supply_uw reference_uw total_uw
.endc} $to $measures $from $to $from $to $env(SIGNOFF_VDD) $env(SIGNOFF_VREFP) $env(SIGNOFF_VREFN)]

set seconds [whole::run $folder power [whole::deck "cunning-pair power at a mid-scale input" $body]]
foreach figure [list {*}[lmap block $blocks {string cat i_ $block _ua}] supply_uw reference_uw total_uw] {
    puts [format "%s = %.4f" $figure [whole::logged $folder power $figure]]
}
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]

# Whole modulator at -3 dBFS, 200 Hz: SNDR over 1 kHz from the 512 codes
# that follow valid, by a window-weighted sine fit

source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] whole_circuit.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
source [file join [file dirname [info script]] model_sine.tcl]
set amplitude [expr {[model_sine::amplitude] / 2}]

# reset, 1 ms of clear, 24 codes to valid, then 512 codes and a margin
set stop 18.2e-3
set body [format {
Vinp vinp_source 0 SIN(0.9 %.6f 200 0 0 0)
Vinn vinn_source 0 SIN(0.9 %.6f 200 0 0 180)
.tran 31.25u %g 0 2u uic

.control
set num_threads=1
set xtrtol=7
save v(code0) v(code1) v(code2) v(path) v(valid)
run
let timepoints_per_period = length(time) * 62.5e-6 / %g
print timepoints_per_period
linearize v(code0) v(code1) v(code2) v(path) v(valid)
wrdata codes.txt v(code0) v(code1) v(code2) v(path) v(valid)
.endc} $amplitude $amplitude $stop $stop]

file delete -force [file join $folder codes.txt]
# the model's block runs go on beside the whole-circuit run
set blocks [whole::model_blocks_start $folder]
set seconds [whole::run $folder sine [whole::deck "cunning-pair at -3 dBFS, 200 Hz" $body]]

source [file join [file dirname [info script]] sine_post.tcl]
puts [format "timepoints_per_period = %.1f" [whole::logged $folder sine timepoints_per_period]]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]

# the model from the same start at the same input, without noise
set corner [whole::model_blocks_corner $blocks]
if {[catch {model_sine::levels $folder $corner} model_levels]} {
    puts stderr "model run failed: $model_levels"
    exit 1
}
set model_sndr [codes::sndr_db $model_levels $model_sine::frequency]
puts [format "model_sndr_db = %.3f" $model_sndr]
puts [format "sndr_gap_db = %.3f" [expr {$model_sndr - $sndr}]]

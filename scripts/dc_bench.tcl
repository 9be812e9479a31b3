# DC bench of the whole modulator: a transistor run at SIGNOFF_VIN, and the
# mean of the 256 codes from valid referred to the input

source [file join [file dirname [info script]] codes.tcl]
source [file join [file dirname [info script]] whole_circuit.tcl]

set folder $env(SIGNOFF_DIR)
set vin $env(SIGNOFF_VIN)
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vin] || abs($vin) > 0.8} {
    error "input $vin is outside full scale"
}

# signoff run (bench dc) simulates -0.2 and +0.2 V at every corner; the other
# levels of the agreement row and the offset row's mismatch samples cost as
# much again twice over, so they run as bench dc_extra (make dc-extra), outside
# CI, and stand in signoff/pending
set extra [expr {$argv eq "extra"}]
if {!$extra && abs(abs($vin) - 0.2) > 1e-9} {
    puts stderr "dc at $vin V is not simulated in signoff run (see signoff/pending); make dc-extra runs it"
    exit 3
}
if {!$extra && $env(SIGNOFF_SEED) ne ""} {
    puts stderr "dc with mismatch is not simulated in signoff run (see signoff/pending); make dc-extra runs it"
    exit 3
}

# reset, 1 ms of clear, 24 codes to valid, then 256 codes and a margin
set stop 10.0e-3
set body [format {
Vinp vinp_source 0 %.6f
Vinn vinn_source 0 %.6f
.tran 31.25u %g 0 2u uic

.control
set num_threads=1
set xtrtol=7
save v(code0) v(code1) v(code2) v(path) v(valid) v(xdut.xeven.y1p) v(xdut.xeven.y1n)
+ v(xdut.y2ep) v(xdut.y2en) v(xdut.clr)
run
let timepoints_per_period = length(time) * 62.5e-6 / %g
print timepoints_per_period
let cm1 = (v(xdut.xeven.y1p) + v(xdut.xeven.y1n))/2
let cm2 = (v(xdut.y2ep) + v(xdut.y2en))/2
* common mode averaged over the path period before the release and over the
* last one, because the quantizer's kicks move it within a period
meas tran release when v(xdut.clr)=0.9 fall=1 from=0.1m
let before = release - 62.5e-6
meas tran cm1_release avg cm1 from=$&before to=$&release
meas tran cm2_release avg cm2 from=$&before to=$&release
meas tran cm1_final avg cm1 from=%g to=%g
meas tran cm2_final avg cm2 from=%g to=%g
let cm_step_mv = 1000*max(abs(cm1_release - cm1_final), abs(cm2_release - cm2_final))
print cm_step_mv
linearize v(code0) v(code1) v(code2) v(path) v(valid)
wrdata codes.txt v(code0) v(code1) v(code2) v(path) v(valid)
.endc} [expr {0.9 + $vin / 2.0}] [expr {0.9 - $vin / 2.0}] $stop $stop [expr {$stop - 62.5e-6}] $stop [expr {$stop - 62.5e-6}] $stop]

file delete -force [file join $folder codes.txt]
# the model's block runs go on beside the whole-circuit run
set blocks [whole::model_blocks_start $folder]
set seconds [whole::run $folder dc [whole::deck "cunning-pair at a DC input of $vin V" $body]]

set stream [codes::read_stream [file join $folder codes.txt] $vdd]
set mean [codes::mean [codes::valid_levels $stream 256]]
set started [lsearch -index 2 -exact $stream 1]
# the first 256 decisions after rst_n rises at 90 us, valid or not
set first {}
foreach entry [lrange $stream 3 end] {
    if {[llength $first] == 256} {
        break
    }
    lappend first [codes::level [lindex $entry 0]]
}
puts [format "mean_mv = %.4f" [expr {1000.0 * $mean}]]
puts [format "error_mv = %.4f" [expr {1000.0 * abs($mean - $vin)}]]
puts [format "offset_mv = %.4f" [expr {1000.0 * ($mean - $vin)}]]
puts [format "first_mean_mv = %.4f" [expr {1000.0 * [codes::mean $first]}]]
puts [format "valid_from = %d" $started]
puts [format "timepoints_per_period = %.1f" [whole::logged $folder dc timepoints_per_period]]
puts [format "cm_step_mv = %.2f" [whole::logged $folder dc cm_step_mv]]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]

# the model from the same start at the same input, for the agreement row
source [file join [file dirname [info script]] model_dc.tcl]
set corner [whole::model_blocks_corner $blocks]
if {[catch {model_dc::mean $folder $vin $corner} model_mean]} {
    puts stderr "model run failed: $model_mean"
    exit 1
}
puts [format "model_mean_mv = %.4f" [expr {1000.0 * $model_mean}]]
puts [format "agree_mv = %.4f" [expr {1000.0 * abs($model_mean - $mean)}]]

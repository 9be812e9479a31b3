# Decisions of the whole circuit against the quantization of v, at a DC input
# of +0.3 V: at the whole-circuit solver settings, or with 'reference' at a
# tight setting that the others are judged against

source [file join [file dirname [info script]] decisions.tcl]
source [file join [file dirname [info script]] whole_circuit.tcl]

set folder $env(SIGNOFF_DIR)
set tight [expr {[lindex $argv 0] eq "reference"}]

# reset, 1 ms of clear, then 37 decisions of each path
set stop 3.4e-3
if {$tight} {
    set options ".options method=gear reltol=1e-4 bypass=0\n.tran 31.25u $stop 0 0.5u uic"
    set trtol ""
} else {
    set options ".tran 31.25u $stop 0 2u uic"
    set trtol "set xtrtol=7"
}
set nodes {v(clk) v(xdut.xeven.y1p) v(xdut.xeven.y1n) v(xdut.xodd.y1p) v(xdut.xodd.y1n)
v(xdut.y2ep) v(xdut.y2en) v(xdut.y2op) v(xdut.y2on)
v(xdut.dac2ep) v(xdut.dac2en) v(xdut.dac2op) v(xdut.dac2on)
v(xdut.qe1) v(xdut.qe2) v(xdut.qe3) v(xdut.qe4) v(xdut.qe5) v(xdut.qe6) v(xdut.qe7)
v(xdut.qo1) v(xdut.qo2) v(xdut.qo3) v(xdut.qo4) v(xdut.qo5) v(xdut.qo6) v(xdut.qo7)
v(xdut.tap4) v(xdut.tap10) v(xdut.tap5) v(xdut.tap9) v(xdut.tap6) v(xdut.tap8) v(xdut.tap7)}
set nodes [join [split $nodes "\n"] " "]
set body [format {
Vinp vinp_source 0 1.05
Vinn vinn_source 0 0.75
%s

.control
set num_threads=1
%s
save %s
run
let timepoints_per_period = length(time) * 62.5e-6 / %g
print timepoints_per_period
wrdata loop.txt %s
.endc} $options $trtol $nodes $stop $nodes]

file delete -force [file join $folder loop.txt]
set seconds [whole::run $folder loop [whole::deck "cunning-pair at +0.3 V, decisions against Q(v)" $body]]

set table [decisions::read_table [file join $folder loop.txt] $decisions::columns]
set list [decisions::compare $table $env(SIGNOFF_VDD) 1.2e-3 5e-6]
if {[llength $list] < 64} {
    error "only [llength $list] decisions after the clear, 64 needed"
}
set tally [decisions::tally $list 0.1]
set steps [decisions::residuals $list 0.3]
set channel [open [file join $folder decisions.txt] w]
foreach decision $list {
    puts $channel [dict values $decision]
}
close $channel
puts "decisions = [dict get $tally decisions]"
puts "off_q = [dict get $tally off]"
puts "wrong_far = [dict get $tally far]"
puts [format "worst_wrong_lsb = %.3f" [dict get $tally worst_lsb]]
puts [format "y1_error_mv = %.2f" [expr {1000.0 * [dict get $steps y1_worst]}]]
puts [format "y2_error_mv = %.2f" [expr {1000.0 * [dict get $steps y2_rms]}]]
puts [format "y2_worst_mv = %.2f" [expr {1000.0 * [dict get $steps y2_worst]}]]
puts [format "timepoints_per_period = %.1f" [whole::logged $folder loop timepoints_per_period]]
puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]

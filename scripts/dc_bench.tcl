# DC bench of the whole modulator: a transistor run at SIGNOFF_VIN, and the
# mean of the 256 codes from valid referred to the input.

source [file join [file dirname [info script]] codes.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set folder $env(SIGNOFF_DIR)
set vin $env(SIGNOFF_VIN)
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vin] || abs($vin) > 0.8} {
    error "input $vin is outside full scale"
}

# Until the real-number model exists, the agreement row has nothing to compare
# the transistors with, so its levels other than +-0.2 V are not simulated: no
# other row reads them, and a 256-code run costs over half an hour of CPU.
# The mismatch samples of the offset row (a seed is set) always run.
if {$env(SIGNOFF_SEED) eq "" && abs(abs($vin) - 0.2) > 1e-9} {
    puts stderr "dc at $vin V is read only by the agreement row, and the model that it needs is not built"
    exit 3
}

# The top's own includes are inlined, with $ROOT resolved, because only the
# decks that signoff reads get that substitution.
proc inline {file root} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines [inline [file join [file dirname $file] $name] $root]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines "\n"]
}

set deck [open [file join $folder dc.sp] w]
puts $deck "cunning-pair at a DC input of $vin V"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck [inline [file join $root spice cunning_pair.sp] $root]
puts $deck [format {
* supply ramp from zero, so that no latch starts from a forced operating point
Vdd vdd 0 PWL(0 0 10u %s)

* references with a board source impedance and bypass
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* differential input from a 1 kohm source on each side
Vinp vinp_source 0 %.6f
Rinp vinp_source vinp 1k
Vinn vinn_source 0 %.6f
Rinn vinn_source vinn 1k

Vclk clk_source 0 PULSE(0 %s 15u 5n 5n 31.245u 62.5u)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 40u 0 40.1u %s)
Rrst rst_source rst_n 100

xdut vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid vdd 0 cunning_pair
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cpath path 0 10f
Cvalid valid 0 10f

* Whole-circuit runs: KLU, device bypass and trapezoidal integration, and a
* looser reltol than the block benches, which hold settling at 1e-3. The loop
* corrects small analog errors, so its codes are insensitive to it.
.options klu bypass=1 method=trap reltol=3e-3
.tran 31.25u 9.3m 0 2u uic

.control
save v(code0) v(code1) v(code2) v(path) v(valid)
run
let timepoints_per_period = length(time) * 62.5e-6 / 9.3e-3
print timepoints_per_period
rusage all
linearize v(code0) v(code1) v(code2) v(path) v(valid)
wrdata codes.txt v(code0) v(code1) v(code2) v(path) v(valid)
.endc
.end} $vdd [expr {0.9 + $vin / 2.0}] [expr {0.9 - $vin / 2.0}] $vdd $vdd]
close $deck

cd $folder
file delete -force codes.txt
if {[catch {exec ngspice -b dc.sp > dc.log 2>@1} message]} {
    error "ngspice failed: $message; see $folder/dc.log"
}
set channel [open dc.log r]
set log [read $channel]
close $channel
if {[regexp -line {^(Error|ERROR).*$|Timestep too small.*$|simulation\(s\) aborted.*$} $log found]} {
    error "ngspice: $found; see $folder/dc.log"
}

set stream [codes::read_stream codes.txt $vdd]
set mean [codes::mean [codes::valid_levels $stream 256]]
set started [lsearch -index 2 -exact $stream 1]
# the first 256 decisions after rst_n rises at 40 us, valid or not
set first {}
foreach entry [lrange $stream 2 end] {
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
if {[regexp -line {timepoints_per_period = (\S+)} $log -> points]} {
    puts "timepoints_per_period = $points"
}
if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
    puts [format "cpu_minutes = %.2f" [expr {$seconds / 60.0}]]
}

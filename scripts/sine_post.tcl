source [file join [file dirname [info script]] codes.tcl]

set folder $env(SIGNOFF_DIR)
set stream [codes::read_stream [file join $folder codes.txt] $env(SIGNOFF_VDD)]
set levels [codes::valid_levels $stream 512]
set fit [codes::sine_fit $levels 200.0]
set extreme 0
foreach level $levels {
    if {abs($level) > 0.7} {
        incr extreme
    }
}
set sndr [codes::sndr_db $levels 200.0]
puts "sndr_db = [format %.3f $sndr]"
puts "amplitude_v = [format %.6f [dict get $fit amplitude]]"
puts "offset_mv = [format %.4f [expr {1000.0 * [dict get $fit offset]}]]"
puts "extreme_pct = [format %.2f [expr {100.0 * $extreme / [llength $levels]}]]"

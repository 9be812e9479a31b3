# Loop gain and phase of ota1 and ota2 in both phases, from the loop_gain.txt
# that each OTA deck writes, drawn by gnuplot into one PNG.
# Usage: tclsh scripts/ota_plot.tcl OTA1_DATA OTA2_DATA PNG

namespace eval ota_plot {}

# rows of {frequency gain_b_db phase_b gain_a_db phase_a} from wrdata's columns,
# which repeat the frequency before each vector
proc ota_plot::read {file} {
    if {![file exists $file]} {
        error "no loop gain file $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set rows {}
    foreach line [split [string trim $text] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "unparsed loop gain line in $file: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "unparsed loop gain line in $file: $line"
            }
        }
        lassign $fields frequency gain_b - phase_b - gain_a - phase_a
        lappend rows [list $frequency $gain_b $phase_b $gain_a $phase_a]
    }
    if {[llength $rows] < 2} {
        error "too few points in $file"
    }
    return $rows
}

# the frequency where the gain of the given column falls through 0 dB, and the
# phase there, by linear interpolation in log frequency
proc ota_plot::crossing {rows column} {
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $previous $column] > 0 && [lindex $row $column] <= 0} {
            lassign [list [lindex $previous $column] [lindex $row $column]] g1 g2
            set part [expr {$g1 / ($g1 - $g2)}]
            set f1 [expr {log10([lindex $previous 0])}]
            set f2 [expr {log10([lindex $row 0])}]
            set p1 [lindex $previous [expr {$column + 1}]]
            set p2 [lindex $row [expr {$column + 1}]]
            return [list [expr {10 ** ($f1 + $part * ($f2 - $f1))}] [expr {$p1 + $part * ($p2 - $p1)}]]
        }
        set previous $row
    }
    error "the loop gain never falls through 0 dB"
}

proc ota_plot::draw {ota1 ota2 png} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set folder [file dirname [file normalize $png]]
    set data {}
    set margins {}
    foreach name {ota1 ota2} file [list $ota1 $ota2] {
        set rows [read $file]
        foreach column {1 3} {
            lappend margins [format %.1f [lindex [crossing $rows $column] 1]]
        }
        set path [file join [file dirname [file normalize $file]] $name.dat]
        set channel [open $path w]
        foreach row $rows {
            puts $channel [join $row " "]
        }
        close $channel
        lappend data $path
    }
    lassign $data one two
    lassign $margins m1b m1a m2b m2a
    set script [string map [list @one $one @two $two @png [file normalize $png] \
        @m1b $m1b @m1a $m1a @m2b $m2b @m2a $m2a] {
set terminal png size 640,560
set output "@png"
set multiplot layout 2,1
set logscale x
set xrange [1:1e8]
set grid
set key right top
set title "OTA loop gain at tt, phase margins ota1 @m1b and @m1a deg, ota2 @m2b and @m2a deg"
set ylabel "loop gain (dB)"
set yrange [-60:80]
plot "@one" using 1:2 with lines title "ota1, integrating", "@one" using 1:4 with lines title "ota1, hold", \
     "@two" using 1:2 with lines title "ota2, integrating", "@two" using 1:4 with lines title "ota2, hold"
unset title
set xlabel "frequency (Hz)"
set ylabel "phase + 180 (deg)"
set yrange [-90:200]
set key right bottom
plot "@one" using 1:3 with lines title "ota1, integrating", "@one" using 1:5 with lines title "ota1, hold", \
     "@two" using 1:3 with lines title "ota2, integrating", "@two" using 1:5 with lines title "ota2, hold"
unset multiplot
}]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/ota_plot.tcl OTA1_DATA OTA2_DATA PNG"
        exit 2
    }
    ota_plot::draw {*}$argv
}

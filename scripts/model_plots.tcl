# PNG plots of the model: output spectrum at -3 dBFS and SNDR against input
# level from the sweep table. gnuplot draws them from data files in build/.
# Usage: tclsh scripts/model_plots.tcl PARAMETERS TABLE FOLDER

source [file join [file dirname [info script]] model_sweep.tcl]
source [file join [file dirname [info script]] gnuplot.tcl]

namespace eval model_plots {}

proc model_plots::spectrum {parameters folder png} {
    set count 8192
    set binary [model::build $folder]
    lassign [model_bench::record $binary $folder spectrum $parameters -3.0 $count] levels result
    set powers [spectrum::bins $levels [expr {$count / 2 - 1}]]
    set data [file join $folder spectrum.dat]
    set channel [open $data w]
    set k 0
    foreach power $powers {
        puts $channel [format "%.3f %.3f" [expr {$k * $codes::sample_rate / $count}] \
            [expr {10.0 * log10(max($power, 1e-30) / ($codes::full_scale ** 2 / 2.0))}]]
        incr k
    }
    close $channel
    gnuplot::draw [string map [list @data $data @png $png] {
set terminal png size 640,400
set output "@png"
set logscale x
set xrange [10:16000]
set yrange [-160:0]
set xlabel "frequency (Hz)"
set ylabel "power (dBFS per bin)"
set title "model, -3 dBFS at 200 Hz, 8192 codes, Blackman-Harris window"
set arrow from 1000,-160 to 1000,0 nohead dashtype 2
plot "@data" using 1:2 with lines notitle
}]
}

proc model_plots::sndr {table folder png} {
    if {![file exists $table]} {
        error "no sweep table $table"
    }
    set data [file join $folder sndr.dat]
    set channel [open $table r]
    set output [open $data w]
    set rows 0
    foreach line [split [read $channel] "\n"] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        }
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] != 7} {
            error "unparsed sweep row: $line"
        }
        lassign $fields dbfs sndr extreme largest quiet
        puts $output [format "%s %s %s" $dbfs [expr {$sndr eq "fails" ? "?" : $sndr}] [expr {$quiet eq "fails" ? "?" : $quiet}]]
        incr rows
    }
    close $channel
    close $output
    if {$rows == 0} {
        error "sweep table $table has no rows"
    }
    gnuplot::draw [string map [list @data $data @png $png @count $model_sweep::record] {
set terminal png size 640,400
set output "@png"
set datafile missing "?"
set xrange [-6.2:0.2]
set xlabel "input level (dBFS)"
set ylabel "SNDR over 1 kHz (dB)"
set title "model at 200 Hz, @count codes from valid"
set key bottom left
plot "@data" using 1:2 with linespoints title "with the overload clear", \
     "@data" using 1:3 with linespoints title "without it", \
     63 with lines dashtype 2 title "specification, 63 dB"
}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/model_plots.tcl PARAMETERS TABLE FOLDER"
        exit 2
    }
    lassign $argv parameter_file table output
    set folder [file join [file dirname [file dirname [file normalize [info script]]]] build model_plots]
    file mkdir $folder
    model_plots::spectrum [model_sweep::read_parameters $parameter_file] $folder [file join $output model-spectrum.png]
    model_plots::sndr $table $folder [file join $output model-sndr.png]
}

# DC transfer of the transistors and the model, drawn as the error of the
# 256-code mean against the input from the table that the dc runs fill in.
# Usage: tclsh scripts/dc_transfer_plot.tcl TABLE PNG FOLDER

source [file join [file dirname [info script]] gnuplot.tcl]

namespace eval dc_transfer {}

# rows of corner | vin (V) | transistor mean (mV) | model mean (mV) | run
proc dc_transfer::read_table {file} {
    if {![file exists $file]} {
        error "no dc transfer table $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        }
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] != 5} {
            error "unparsed dc transfer row: $line"
        }
        lassign $fields corner vin transistors model run
        foreach value [list $vin $transistors $model] {
            if {![string is double -strict $value]} {
                error "unparsed dc transfer row: $line"
            }
        }
        if {abs($vin) > 0.8} {
            error "input $vin V is outside full scale: $line"
        }
        if {$run eq ""} {
            error "dc transfer row names no run: $line"
        }
        lappend rows [dict create corner $corner vin $vin transistors $transistors model $model run $run]
    }
    if {[llength $rows] == 0} {
        error "no rows in $file"
    }
    return $rows
}

# corner -> list of {vin, transistor error, model error} in mV, by rising input
proc dc_transfer::errors {rows} {
    set result [dict create]
    foreach row $rows {
        set vin [dict get $row vin]
        dict lappend result [dict get $row corner] [list $vin \
            [expr {[dict get $row transistors] - 1000.0 * $vin}] \
            [expr {[dict get $row model] - 1000.0 * $vin}]]
    }
    dict for {corner points} $result {
        dict set result $corner [lsort -real -index 0 $points]
    }
    return $result
}

proc dc_transfer::plot {table png folder} {
    set errors [errors [read_table $table]]
    file mkdir $folder
    set plots {}
    set colour 1
    dict for {corner points} $errors {
        set data [file join $folder dc_transfer_$corner.dat]
        set channel [open $data w]
        foreach point $points {
            puts $channel [join $point " "]
        }
        close $channel
        lappend plots "\"$data\" using 1:2 with linespoints linecolor $colour pointtype 7 title \"$corner, transistors\""
        lappend plots "\"$data\" using 1:3 with linespoints linecolor $colour dashtype 2 pointtype 6 title \"$corner, model\""
        incr colour
    }
    set script [string map [list @png $png @plots [join $plots ", "]] {
set terminal png size 640,400
set output "@png"
set xrange [-0.6:0.6]
set xlabel "DC input (V differential)"
set ylabel "mean of 256 codes minus input (mV)"
set title "DC transfer error, schematic and model"
set key outside right
set grid
plot @plots
}]
    gnuplot::draw $script
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/dc_transfer_plot.tcl TABLE PNG FOLDER"
        exit 2
    }
    dc_transfer::plot {*}$argv
}

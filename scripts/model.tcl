# The real-number model: built by Verilator around rtl/logic_core.sv, run with
# its parameters as plusargs, and read back as a code stream

source [file join [file dirname [info script]] codes.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# builds the model into folder unless it is newer than its sources; with
# clear 0 the overload clear is compiled out (OVERLOAD_CLEAR = 0)
proc model::build {folder {clear 1}} {
    variable root
    set name [expr {$clear ? "model" : "model_noclear"}]
    set binary [file join $folder $name Vcunning_pair_model]
    set sources [list [file join $root model cunning_pair_model.sv] [file join $root rtl logic_core.sv]]
    if {[file exists $binary]} {
        set stale 0
        foreach source $sources {
            if {[file mtime $source] > [file mtime $binary]} {
                set stale 1
            }
        }
        if {!$stale} {
            return $binary
        }
    }
    file delete -force [file join $folder $name]
    file mkdir [file join $folder $name]
    set arguments [list --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style \
        --top-module cunning_pair_model -Mdir [file join $folder $name]]
    if {!$clear} {
        lappend arguments -GOVERLOAD_CLEAR=0
    }
    if {[catch {exec verilator {*}$arguments {*}$sources 2>@1} message]} {
        error "verilator failed: $message"
    }
    if {![file executable $binary]} {
        error "verilator left no model in [file dirname $binary]"
    }
    return $binary
}

# runs the model with a dict of plusargs; returns a dict of the figures that
# it prints and the stream it wrote, each entry {code path valid v}
proc model::run {binary folder name parameters} {
    set codes [file join $folder $name.txt]
    file delete -force $codes
    set arguments [list +codes=$codes]
    dict for {key value} $parameters {
        lappend arguments +$key=$value
    }
    if {[catch {exec $binary {*}$arguments 2>@1} output]} {
        error "model run $name failed: $output"
    }
    set result [dict create]
    foreach figure {recorded extreme_share largest_v longest_extreme_run valid_falls clear_release} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "model run $name printed no $figure"
        }
        dict set result $figure $value
    }
    dict set result stream [read_stream $codes]
    return $result
}

# the model's own code file: code, path, valid and v on each line
proc model::read_stream {file} {
    if {![file exists $file]} {
        error "no model code file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set stream {}
    foreach line [split [string trim $text] "\n"] {
        if {[llength $line] != 4} {
            error "unparsed line in $file: $line"
        }
        lassign $line code path valid v
        if {![string is integer -strict $code] || $code < 0 || $code > 7
            || $path ni {0 1} || $valid ni {0 1} || ![string is double -strict $v]} {
            error "unparsed line in $file: $line"
        }
        lappend stream [list $code $path $valid $v]
    }
    if {[llength $stream] == 0} {
        error "model code file $file is empty"
    }
    return $stream
}

# the first count levels from the first valid code
proc model::valid_levels {stream count} {
    return [codes::valid_levels [lmap entry $stream {lrange $entry 0 2}] $count]
}

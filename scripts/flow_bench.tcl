# The logic through the stock OpenROAD flow on sky130hd, repaired at the slow
# and fast corners, then judged one corner at a time with a 5 % derate

namespace eval flow_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# worst slack that report_worst_slack prints for max or min
proc flow_bench::slack {output kind} {
    if {![regexp -line "^worst slack $kind (\\S+)\\s*\$" $output -> value] || ![string is double -strict $value]} {
        error "no worst $kind slack in the timing report"
    }
    return $value
}

# markers of the detailed router's last DRC report
proc flow_bench::violations {file} {
    if {![file exists $file]} {
        error "no DRC report $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [regexp -all -line {^\s*violation type:} $text]
}

proc flow_bench::main {} {
    variable root
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
    file mkdir $folder
    set log [file join $folder flow.log]
    set config [file join $root flow config.mk]
    if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config FLOW_ROOT=$root \
            WORK_HOME=$folder NUM_CORES=2 >& $log} message]} {
        error "the flow failed: see $log"
    }

    set design cunning_pair_logic
    set results [file join $folder results sky130hd $design base]
    set reports [file join $folder reports sky130hd $design base]
    set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set env(FLOW_RESULTS) $results
    set env(FLOW_SDC) [file join $root flow constraint.sdc]
    set env(FLOW_RCX) [file join $env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
    set setup Inf
    set hold Inf
    foreach corner {ss_n40C_1v60 ff_n40C_1v95} {
        set env(FLOW_LIB) [file join $lib sky130_fd_sc_hd__$corner.lib]
        if {[catch {exec openroad -no_init -exit [file join $root scripts flow_report.tcl] 2>@1} output]} {
            error "timing report failed at $corner: $output"
        }
        set channel [open [file join $folder timing_$corner.log] w]
        puts $channel $output
        close $channel
        set setup [expr {min($setup, [slack $output max])}]
        set hold [expr {min($hold, [slack $output min])}]
    }
    puts "violations = [violations [file join $reports 5_route_drc.rpt]]"
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow_bench::main
}

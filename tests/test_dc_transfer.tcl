source $root/scripts/dc_transfer_plot.tcl

# errors against the input, per corner and by rising input whatever the row order
test dc_transfer_errors_known {
    global root
    set errors [dc_transfer::errors [dc_transfer::read_table $root/tests/cases/dc_transfer.txt]]
    set tt [dict get $errors tt]
    if {[lmap point $tt {lindex $point 0}] ne {-0.5 0.0 0.2}} {
        error "tt inputs in the order [lmap point $tt {lindex $point 0}]"
    }
    near [lindex $tt 0 1] -2.0 1e-9 "tt transistor error at -0.5 V"
    near [lindex $tt 0 2] -0.5 1e-9 "tt model error at -0.5 V"
    near [lindex $tt 2 1] 1.0 1e-9 "tt transistor error at +0.2 V"
    near [lindex $tt 2 2] -0.5 1e-9 "tt model error at +0.2 V"
    set ss [dict get $errors ss]
    if {[lmap point $ss {lindex $point 0}] ne {-0.2 0.5}} {
        error "ss inputs in the order [lmap point $ss {lindex $point 0}]"
    }
    near [lindex $ss 0 1] 1.0 1e-9 "ss transistor error at -0.2 V"
    near [lindex $ss 1 2] 3.0 1e-9 "ss model error at +0.5 V"
}

test dc_transfer_refuses_bad_tables {
    global root
    foreach {file pattern} {
        dc_transfer_garbled.txt "*unparsed dc transfer row*"
        dc_transfer_millivolts.txt "*outside full scale*"
        codes_empty.txt "*"
        no_such_table.txt "*no dc transfer table*"
    } {
        if {![catch {dc_transfer::read_table $root/tests/cases/$file} message]} {
            error "$file was read"
        }
        if {![string match $pattern $message]} {
            error "$file: $message"
        }
    }
}

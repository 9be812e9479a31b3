source $root/scripts/ota_plot.tcl

# gain 20 dB at 1 kHz and -20 dB at 100 kHz: 0 dB at 10 kHz, phase midway at 90
test ota_plot_crossing_integrating {
    global root
    set rows [ota_plot::read $root/tests/cases/loop_gain.txt]
    lassign [ota_plot::crossing $rows 1] frequency phase
    near $frequency 1e4 1 "crossing frequency"
    near $phase 90 1e-9 "phase at the crossing"
}

# the hold phase columns: 10 dB at 1 kHz, -10 dB at 100 kHz, phase 150 to 90
test ota_plot_crossing_hold {
    global root
    set rows [ota_plot::read $root/tests/cases/loop_gain.txt]
    lassign [ota_plot::crossing $rows 3] frequency phase
    near $frequency 1e4 1 "crossing frequency"
    near $phase 120 1e-9 "phase at the crossing"
}

test ota_plot_no_crossing {
    global root
    set rows [lrange [ota_plot::read $root/tests/cases/loop_gain.txt] 0 1]
    if {![catch {ota_plot::crossing $rows 1}]} {
        error "a gain that stays above 0 dB gave a crossing"
    }
}

test ota_plot_garbled {
    global root
    foreach file {loop_gain_short.txt codes_garbled.txt no_such_file.txt} {
        if {![catch {ota_plot::read $root/tests/cases/$file}]} {
            error "$file was read"
        }
    }
}

source $root/tests/ideal_loop.tcl

# a code stream as ngspice's wrdata writes it: time and level for code0,
# code1, code2, path and valid, one row per 31.25 us
proc write_stream {file codes vdd invalid} {
    set channel [open $file w]
    set n 0
    foreach code $codes {
        set time [expr {$n * 31.25e-6}]
        set row {}
        foreach bit [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}] [expr {$n % 2}] [expr {$n >= $invalid}]] {
            lappend row [format %.6e $time] [format %.6f [expr {$bit * $vdd}]]
        }
        puts $channel " [join $row { }]"
        incr n
    }
    close $channel
}

proc run_post {folder vdd} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) $vdd
    return [exec tclsh $root/scripts/sine_post.tcl 2>@1]
}

test post_ideal_loop {
    set folder [file join [pwd] build tests post_ideal]
    file mkdir $folder
    set amplitude [expr {0.8 * 10 ** (-3 / 20.0)}]
    set codes [ideal_loop::run 560 $amplitude 200.0 0.3]
    write_stream [file join $folder codes.txt] $codes 1.62 30
    set output [run_post $folder 1.62]
    if {![regexp {sndr_db = (\S+)} $output -> figure]} {error "no sndr_db in: $output"}
    if {$figure < 62.0 || $figure > 80.0} {error "ideal loop reads $figure dB"}
    if {![regexp {amplitude_v = (\S+)} $output -> fitted]} {error "no amplitude_v in: $output"}
    near $fitted $amplitude 0.01 "fitted amplitude"
}
test post_missing_codes {
    set folder [file join [pwd] build tests post_missing]
    file delete -force $folder
    file mkdir $folder
    fails {run_post $folder 1.8} "*no code file*"
}
test post_short_record {
    set folder [file join [pwd] build tests post_short]
    file mkdir $folder
    write_stream [file join $folder codes.txt] [ideal_loop::run 300 0.5 200.0] 1.8 30
    fails {run_post $folder 1.8} "*valid codes*"
}

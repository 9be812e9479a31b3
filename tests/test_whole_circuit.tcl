source $root/scripts/whole_circuit.tcl

proc case_text {name} {
    global root
    set channel [open $root/tests/cases/$name r]
    set text [read $channel]
    close $channel
    return $text
}

# bash times: the second line holds the children's user and system time
test whole_children_seconds {
    near [whole::children_seconds [case_text times.txt]] 3663.75 1e-9 "children seconds"
}
test whole_children_seconds_garbled {
    fails {whole::children_seconds [case_text times_garbled.txt]} "*unparsed times*"
    fails {whole::children_seconds ""} "*unparsed times*"
}
test whole_logged_figure {
    near [whole::logged $root/tests/cases figures timepoints_per_period] 234.1 1e-9 "timepoints"
    near [whole::logged $root/tests/cases figures i_bias_ua] 0.1 1e-12 "i_bias_ua"
}
test whole_logged_missing {
    fails {whole::logged $root/tests/cases figures cm_step_mv} "*no cm_step_mv*"
}

# the dc bench's block runner refuses a folder that is not there
test whole_model_corner_folder {
    fails {exec tclsh $root/scripts/model_corner.tcl $root/tests/cases/no_such_folder} "*usage*"
    fails {exec tclsh $root/scripts/model_corner.tcl} "*usage*"
}

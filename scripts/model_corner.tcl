# The corner's block figures for the model (OTA gains and noise, integ1's
# settling, kT/C), simulated in the folder given and printed as a Tcl dict.
# The dc bench starts this beside its whole-circuit run, so that the block
# runs do not lengthen the bench.

source [file join [file dirname [info script]] model_blocks.tcl]

if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh model_corner.tcl FOLDER"
    exit 2
}
puts [blocks::corner [lindex $argv 0]]

# gnuplot run on a script given as text, for the PNG plots in doc/

namespace eval gnuplot {}

proc gnuplot::draw {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

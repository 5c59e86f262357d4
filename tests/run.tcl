#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    runs the tests of the project's own measurements
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

exit [harness::summary [file join $here known_misses.txt]]

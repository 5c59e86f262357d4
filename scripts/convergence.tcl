#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# convergence.tcl    conversion error against the halved step bound
# ----------------------------------------------------------------------

namespace eval convergence {
    variable limit 0.1
}

# Reads a figure that a deck printed as "name = number" in its run log. The
# line of signoff sim cuts long lists short, so the logs are read instead.
proc convergence::figure {text name} {
    if {![regexp "(?n)^$name = (\\S+)\$" $text -> value]} {
        error "no $name in the run log"
    }
    if {![string is double -strict $value]} { error "$name is not a number: $value" }
    return $value
}

# error_c at the halved bound less error_c at the bench's own bound
proc convergence::delta {normal_text fine_text} {
    return [expr {[figure $fine_text error_c] - [figure $normal_text error_c]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: convergence.tcl NORMAL_RUN_LOG FINE_RUN_LOG"
        exit 2
    }
    if {[catch {
        set texts {}
        foreach path $argv {
            set handle [open $path r]
            lappend texts [read $handle]
            close $handle
        }
        set delta [convergence::delta {*}$texts]
    } message]} {
        puts stderr "convergence: $message"
        exit 1
    }
    puts "error_c = [convergence::figure [lindex $texts 0] error_c]"
    puts "error_fine_c = [convergence::figure [lindex $texts 1] error_c]"
    puts "convergence_delta_c = $delta"
    if {abs($delta) < $convergence::limit} {
        puts "met: the halved bound moves error_c by less than $convergence::limit C"
    } else {
        puts "missed: the halved bound moves error_c by $convergence::limit C or more"
        exit 1
    }
}

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# convergence.tcl    conversion error against the halved step bound
# ----------------------------------------------------------------------

namespace eval convergence {
    variable limit 0.1
}

# Reads a figure from a line of signoff sim, "BENCH CORNER: a=1, b=2".
proc convergence::figure {text bench name} {
    if {![regexp "(?n)^$bench \\S+: (.*)\$" $text -> pairs]} {
        error "no line of bench $bench"
    }
    foreach pair [split $pairs ,] {
        if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> key value] && $key eq $name} {
            if {![string is double -strict $value]} { error "$bench $name is not a number: $value" }
            return $value
        }
    }
    error "no $name from bench $bench"
}

# error_c at the halved bound less error_c at the bench's own bound
proc convergence::delta {normal_text fine_text} {
    return [expr {[figure $fine_text conversion_fine error_c] - [figure $normal_text conversion error_c]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: convergence.tcl NORMAL_OUTPUT FINE_OUTPUT"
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
    puts "error_c = [convergence::figure [lindex $texts 0] conversion error_c]"
    puts "error_fine_c = [convergence::figure [lindex $texts 1] conversion_fine error_c]"
    puts "convergence_delta_c = $delta"
    if {abs($delta) < $convergence::limit} {
        puts "met: the halved bound moves error_c by less than $convergence::limit C"
    } else {
        puts "missed: the halved bound moves error_c by $convergence::limit C or more"
        exit 1
    }
}

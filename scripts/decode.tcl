#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# decode.tcl    detector decode against an ideal ring
# ----------------------------------------------------------------------

namespace eval decode {}

# The bench's last line reads "N checks, M errors"
proc decode::summary {text} {
    if {![regexp {(?n)^(\d+) checks, (\d+) errors$} $text -> checks errors]} {
        error "no summary line from the detector bench"
    }
    return [list $checks $errors]
}

proc decode::run {root work} {
    file mkdir $work
    set image [file join $work detector_tb.vvp]
    exec iverilog -g2012 -I[file join $root rtl] -I[file join $root tests cases] -o $image \
        [file join $root tests cases detector_tb.sv] [file join $root rtl loctherm_detector.sv] 2>@1
    return [exec vvp -n $image]
}

# ======================================================================
# Sign-off figures
# ======================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build decode]
    }
    if {[catch {decode::summary [decode::run $root $work]} result]} {
        puts stderr "decode: $result"
        exit 1
    }
    lassign $result checks errors
    puts "checks = $checks"
    puts "errors = $errors"
}

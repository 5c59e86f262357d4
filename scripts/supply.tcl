#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# supply.tcl    conversions at both supply ends, side by side
# ----------------------------------------------------------------------

namespace eval supply {
    variable low  1.08
    variable high 1.32
}

# ======================================================================
# Decks
# ======================================================================

# A file of the project with its includes written in, so the deck runs
# from any folder.
proc supply::expand {root path} {
    set handle [open [file join $root $path] r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> included]} {
            lappend lines [expand $root $included]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# One conversion at a fixed supply. The supply's .param comes after the
# header's, so it holds, and every level of the bench follows it.
proc supply::deck {root header netlist volts} {
    set body [expand $root benches/conversion.inc]
    return [join [list "supply: one conversion at $volts V" \
        ".include $header" ".include $netlist" ".param vdd=$volts" ".param step_bound=0.1n" \
        $body ".end"] \n]
}

# ======================================================================
# Figures
# ======================================================================

# Reads one figure printed as "name = number"; a missing or garbled one
# is an error.
proc supply::figure {text name} {
    set pattern "(?n)^$name = (\\S+)\$"
    if {![regexp $pattern $text -> value]} {
        error "no $name in the run's output"
    }
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Code at the high supply less code at the low one, in C. A conversion that
# ended with error set reads 1000 C off, so it can never pass.
proc supply::change {low_text high_text} {
    set code_low  [figure $low_text code]
    set code_high [figure $high_text code]
    set flags [expr {[figure $low_text error_flag] + [figure $high_text error_flag]}]
    return [expr {($code_high - $code_low) / 16.0 + 1000 * $flags}]
}

# ======================================================================
# Runs
# ======================================================================

proc supply::run {root work} {
    variable low
    variable high
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    file mkdir $work
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $work .spiceinit]
    set env(PDK) ihp-sg13g2

    set channels {}
    foreach volts [list $low $high] {
        set deck [file join $work supply_$volts.sp]
        set handle [open $deck w]
        puts $handle [deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $volts]
        close $handle
        set log [file join $work supply_$volts.log]
        set command "cd '$work' && exec ngspice -b '$deck' > '$log' 2>&1"
        lappend channels $volts [open |[list sh -c $command] r]
    }

    set outputs {}
    foreach {volts channel} $channels {
        read $channel
        if {[catch {close $channel} message]} {
            error "the conversion at $volts V failed: $message"
        }
        set handle [open [file join $work supply_$volts.log] r]
        dict set outputs $volts [read $handle]
        close $handle
    }
    return $outputs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build supply]
    }
    if {[catch {
        set outputs [supply::run $root $work]
        set low_text  [dict get $outputs $supply::low]
        set high_text [dict get $outputs $supply::high]
        set change [supply::change $low_text $high_text]
        puts "code_low = [supply::figure $low_text code]"
        puts "code_high = [supply::figure $high_text code]"
        puts "code_change_c = $change"
    } message]} {
        puts stderr "supply: $message"
        exit 1
    }
}

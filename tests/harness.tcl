# ----------------------------------------------------------------------
# harness.tcl    minimal test harness with listed misses
# ----------------------------------------------------------------------

namespace eval harness {
    variable results {}
}

# Runs body; the test passes when it returns without error.
proc harness::test {name body} {
    variable results
    set status [catch {uplevel #0 $body} message]
    if {$status == 0 || $status == 2} {
        lappend results [list $name pass ""]
        puts "pass  $name"
    } else {
        lappend results [list $name fail $message]
        puts "FAIL  $name: $message"
    }
}

proc harness::expect {condition text} {
    if {![uplevel 1 [list expr $condition]]} { error $text }
}

# Body must raise an error whose message matches pattern.
proc harness::expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} { error "no error raised, expected '$pattern'" }
    if {![string match -nocase $pattern $message]} { error "wrong error '$message', expected '$pattern'" }
}

proc harness::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Prints the closing line and returns the exit status. A failing test that is
# listed in the misses file is reported but does not fail the run.
proc harness::summary {misses_file} {
    variable results
    set listed {}
    if {[file exists $misses_file]} {
        set handle [open $misses_file r]
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match "#*" $line]} { lappend listed [lindex $line 0] }
        }
        close $handle
    }
    set passed 0
    set failed 0
    set missed 0
    foreach result $results {
        lassign $result name status message
        if {$status eq "pass"} {
            incr passed
        } elseif {$name in $listed} {
            incr missed
            puts "listed miss: $name"
        } else {
            incr failed
        }
    }
    puts "$passed passed, [expr {$failed + $missed}] failed"
    if {$missed > 0} { puts "($missed of the failures are listed misses in [file tail $misses_file])" }
    return [expr {$failed > 0}]
}

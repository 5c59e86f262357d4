# ----------------------------------------------------------------------
# test_detector_bench.tcl    ring steps and worst error of the detector bench
# ----------------------------------------------------------------------

# Runs a deck of sources and control lines; returns {status output}.
proc run_control {name sources lines} {
    set work [file join $::root build tests]
    file mkdir $work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle [join [list "$name test" {*}$sources ".control" "set num_threads=1" {*}$lines ".endc" ".end"] \n]
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    return [list $status $output]
}

# Ten phases one step apart, period in ns, first rise at 0.9 ns
proc ring_sources {period {phases {0 1 2 3 4 5 6 7 8 9}}} {
    set sources {}
    set width [expr {$period / 2 - 0.05}]
    foreach phase $phases {
        set delay [expr {0.9 + $phase * $period / 10.0}]
        lappend sources "v$phase ph$phase 0 pulse(0 1.2 ${delay}n 50p 50p ${width}n ${period}n)"
    }
    return $sources
}

proc ring_steps_lines {instants {extra {}}} {
    set lines [list "tran 10p 200n 0 0.1n" "let threshold = 0.6" \
        "let instants = vector([llength $instants])"]
    set k 0
    foreach instant $instants {
        lappend lines "let instants\[$k\] = ${instant}n"
        incr k
    }
    return [concat $lines $extra [list "source [file join $::root benches ring_steps.ctl]" \
        {echo "steps = $&steps"}]]
}

proc printed_steps {output} {
    if {[regexp {steps = ([-0-9. ]+)} $output -> values]} { return [string trim $values] }
    return ""
}

harness::test ring_steps_known {
    # one step a ns: 13 steps from 20.5 to 33.5 ns and 80 to 100.5 ns
    lassign [run_control ring_steps_known [ring_sources 10] [ring_steps_lines {20.5 33.5 100.5}]] status output
    harness::expect {$status == 0 && [printed_steps $output] eq "0 13 80"} "status $status steps '[printed_steps $output]'"
}

harness::test ring_steps_twice_the_rate {
    lassign [run_control ring_steps_double [ring_sources 5] [ring_steps_lines {20.25 33.25 100.25}]] status output
    harness::expect {$status == 0 && [printed_steps $output] eq "0 26 160"} "status $status steps '[printed_steps $output]'"
}

harness::test ring_steps_rising_edges_only {
    # each phase rises once, 1 ns apart from 11 ns, and never falls
    set sources {}
    foreach phase {0 1 2 3 4 5 6 7 8 9} {
        set rise [expr {11.0 + $phase}]
        lappend sources "v$phase ph$phase 0 pwl(0 0 ${rise}n 0 [expr {$rise + 0.05}]n 1.2)"
    }
    lassign [run_control ring_steps_edges $sources [ring_steps_lines {10.2 14.2 40}]] status output
    harness::expect {$status == 0 && [printed_steps $output] eq "0 4 10"} "status $status steps '[printed_steps $output]'"
}

harness::test ring_steps_unordered_fails {
    lassign [run_control ring_steps_unordered [ring_sources 10] [ring_steps_lines {33.5 20.5 100.5}]] status output
    harness::expect {$status != 0 && [printed_steps $output] eq ""} "status $status"
}

harness::test ring_steps_missing_phase_fails {
    lassign [run_control ring_steps_missing [ring_sources 10 {0 1 2 3 4 5 6 7 8}] [ring_steps_lines {20.5 33.5 100.5}]] status output
    harness::expect {$status != 0 && [printed_steps $output] eq ""} "status $status"
}

harness::test ring_steps_outside_run_fails {
    lassign [run_control ring_steps_outside [ring_sources 10] [ring_steps_lines {20.5 33.5 250}]] status output
    harness::expect {$status != 0 && [printed_steps $output] eq ""} "status $status"
}

# ======================================================================
# Worst error
# ======================================================================

proc worst_of {name values} {
    set lines [list "tran 1n 10n" "let errors = vector([llength $values])"]
    set k 0
    foreach value $values {
        lappend lines "let errors\[$k\] = $value"
        incr k
    }
    lappend lines "source [file join $::root benches worst_error.ctl]" {echo "worst = $&worst at $&worst_index"}
    lassign [run_control $name {"r1 a 0 1k" "v1 a 0 1"} $lines] status output
    if {$status == 0 && [regexp {worst = (\S+) at (\S+)} $output -> worst index]} {
        return [list [expr {$worst}] [expr {int($index)}]]
    }
    return [list "" $status]
}

harness::test worst_error_both_orders {
    harness::expect {[worst_of worst_a {0 1 -2 1}] eq {-2 2}} "got [worst_of worst_a {0 1 -2 1}]"
    harness::expect {[worst_of worst_b {1 -2 1 0}] eq {-2 1}} "got [worst_of worst_b {1 -2 1 0}]"
    harness::expect {[worst_of worst_c {-1 2}] eq {2 1}} "got [worst_of worst_c {-1 2}]"
    harness::expect {[worst_of worst_d {2 -1}] eq {2 0}} "got [worst_of worst_d {2 -1}]"
}

harness::test worst_error_missing_fails {
    lassign [run_control worst_missing {"r1 a 0 1k" "v1 a 0 1"} \
        [list "tran 1n 10n" "source [file join $::root benches worst_error.ctl]" {echo "worst = $&worst"}]] status output
    harness::expect {$status != 0 && ![string match "*worst = *" $output]} "status $status"
}

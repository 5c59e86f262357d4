# ----------------------------------------------------------------------
# test_ring_phase.tcl    ring phase advance from ph0
# ----------------------------------------------------------------------

# A pulse of known period on ph0; returns the printed periods or "".
proc run_ring_phase {period t_start t_end {name ring_phase}} {
    set work [file join $::root build tests]
    file mkdir $work
    set deck [file join $work $name.sp]
    set half [expr {$period / 2 - 20e-12}]
    set handle [open $deck w]
    puts $handle [join [list "ring phase test" \
        "vring ph0 0 pulse(0 1.2 1.37n 20p 20p $half $period)" "rring ph0 0 1meg" \
        ".control" "set num_threads=1" "tran 5p 400n" "let threshold = 0.6" \
        "let t_start = $t_start" "let t_end = $t_end" \
        "source [file join $::root benches ring_phase.ctl]" \
        {echo "periods = $&periods"} ".endc" ".end"] \n]
    close $handle
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {[regexp {periods = (-?[0-9.e+-]+)} $output -> value]} { return [list $status $value] }
    return [list $status ""]
}

harness::test ring_phase_known_period {
    # 10 ns period, 300 ns apart: 30 periods
    lassign [run_ring_phase 10e-9 25.0e-9 325.0e-9] status periods
    harness::expect {$status == 0 && [harness::near $periods 30.0 0.01]} "periods $periods"
}

harness::test ring_phase_fraction {
    # 7 ns period over 100 ns: 14.2857 periods, both ends mid-period
    lassign [run_ring_phase 7e-9 40.0e-9 140.0e-9] status periods
    harness::expect {$status == 0 && [harness::near $periods 14.2857 0.01]} "periods $periods"
}

harness::test ring_phase_reversed_window_fails {
    lassign [run_ring_phase 7e-9 140.0e-9 40.0e-9] status periods
    harness::expect {$status != 0 && $periods eq ""} "status $status periods '$periods'"
}

harness::test ring_phase_no_edges_fails {
    lassign [run_ring_phase 10e-9 395.0e-9 399.0e-9] status periods
    harness::expect {$status != 0 && $periods eq ""} "status $status periods '$periods'"
}

# ----------------------------------------------------------------------
# test_logic.tcl    detector decode and whole conversions in Icarus
# ----------------------------------------------------------------------

source [file join $::root scripts decode.tcl]

namespace eval logic_case {
    variable sequence_rtl {loctherm_logic loctherm_detector loctherm_dem loctherm_solver}
}

# Compiles a bench of tests/cases with the named RTL modules and returns its image.
proc logic_case::build {bench modules} {
    set work [file join $::root build tests]
    file mkdir $work
    set image [file join $work $bench.vvp]
    set sources [list [file join $::root tests cases $bench.sv]]
    foreach name $modules { lappend sources [file join $::root rtl $name.sv] }
    exec iverilog -g2012 -I[file join $::root rtl] -I[file join $::root tests cases] -o $image \
        {*}$sources 2>@1
    return $image
}

# Runs one scenario of the sequence bench and returns its checks and errors. The bench must
# name the scenario it ran, so a mistyped plusarg cannot pass.
proc logic_case::scenario {name} {
    variable sequence_rtl
    set image [build sequence_tb $sequence_rtl]
    set output [exec vvp -n $image +$name]
    if {![regexp -line "^scenario $name\$" $output]} {
        error "the sequence bench did not run scenario $name"
    }
    return [decode::summary $output]
}

# ======================================================================
# Detector
# ======================================================================

harness::test detector_decode {
    set image [logic_case::build detector_tb loctherm_detector]
    lassign [decode::summary [exec vvp -n $image]] checks errors
    harness::expect {$checks >= 240 && $errors == 0} "$errors errors in $checks checks"
}

harness::test detector_bubble_ties {
    set image [logic_case::build bubble_tb loctherm_detector]
    lassign [decode::summary [exec vvp -n $image]] checks errors
    harness::expect {$checks == 100 && $errors == 0} "$errors errors in $checks checks"
}

# ======================================================================
# Whole conversions
# ======================================================================

harness::test conversion_sequence {
    lassign [logic_case::scenario conversion] checks errors
    harness::expect {$checks >= 12 && $errors == 0} "$errors errors in $checks checks"
}

harness::test ring_on_timing {
    lassign [logic_case::scenario ring_on] checks errors
    harness::expect {$checks >= 700 && $errors == 0} "$errors errors in $checks checks"
}

harness::test enable_drop_sets_error {
    lassign [logic_case::scenario enable_drop] checks errors
    harness::expect {$checks >= 26 && $errors == 0} "$errors errors in $checks checks"
}

harness::test start_needs_fresh_edge {
    lassign [logic_case::scenario start_edge] checks errors
    harness::expect {$checks >= 5 && $errors == 0} "$errors errors in $checks checks"
}

harness::test back_to_back_conversions {
    lassign [logic_case::scenario back_to_back] checks errors
    harness::expect {$checks >= 10 && $errors == 0} "$errors errors in $checks checks"
}

harness::test ring_stall_sets_error {
    lassign [logic_case::scenario ring_stall] checks errors
    harness::expect {$checks >= 18 && $errors == 0} "$errors errors in $checks checks"
}

harness::test reset_one_select {
    lassign [logic_case::scenario reset_select] checks errors
    harness::expect {$checks >= 900 && $errors == 0} "$errors errors in $checks checks"
}

harness::test sequence_unknown_scenario_fails {
    harness::expect_error "*did not run scenario*" { logic_case::scenario no_such_case }
}

# ----------------------------------------------------------------------
# test_convergence.tcl    convergence record of the conversion
# ----------------------------------------------------------------------

source [file join $::root scripts convergence.tcl]

proc sim_line {bench error_c} {
    return "$bench tt: code=442, n1=1100, error_c=$error_c, idd_ua=120.5\nNot a sign-off.\n"
}

harness::test convergence_delta_known {
    set delta [convergence::delta [sim_line conversion 0.25] [sim_line conversion_fine 0.31]]
    harness::expect {[harness::near $delta 0.06 1e-9]} "delta $delta"
}

harness::test convergence_delta_sign {
    set delta [convergence::delta [sim_line conversion 0.31] [sim_line conversion_fine -0.25]]
    harness::expect {[harness::near $delta -0.56 1e-9]} "delta $delta"
}

harness::test convergence_swapped_files_fail {
    harness::expect_error "no line of bench conversion_fine*" {
        convergence::delta [sim_line conversion_fine 0.31] [sim_line conversion 0.25]
    }
}

harness::test convergence_missing_figure_fails {
    harness::expect_error "no error_c*" {
        convergence::delta "conversion tt: code=442, n1=1100" [sim_line conversion_fine 0.3]
    }
}

harness::test convergence_garbled_figure_fails {
    harness::expect_error "*not a number*" {
        convergence::delta [sim_line conversion 0.2x] [sim_line conversion_fine 0.3]
    }
}

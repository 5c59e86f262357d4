# ----------------------------------------------------------------------
# test_convergence.tcl    convergence record of the conversion
# ----------------------------------------------------------------------

source [file join $::root scripts convergence.tcl]

proc run_log {error_c} {
    return "Circuit: * run at tt, 1.2 v, 27 c\ncode = 442\nn1 = 1100\nerror_flag = 0\nidd_ua = 69.8\nerror_c = $error_c\n"
}

harness::test convergence_delta_known {
    set delta [convergence::delta [run_log 0.25] [run_log 0.3125]]
    harness::expect {[harness::near $delta 0.0625 1e-9]} "delta $delta"
}

harness::test convergence_delta_sign {
    set delta [convergence::delta [run_log 0.3125] [run_log -0.25]]
    harness::expect {[harness::near $delta -0.5625 1e-9]} "delta $delta"
}

harness::test convergence_reads_the_error_line_only {
    # error_flag and idd_ua must not be taken for error_c
    set delta [convergence::delta "error_flag = 1\nidd_ua = 70\nerror_c = 1.5\n" [run_log 1.0]]
    harness::expect {[harness::near $delta -0.5 1e-9]} "delta $delta"
}

harness::test convergence_missing_figure_fails {
    harness::expect_error "no error_c*" {
        convergence::delta "code = 442\nn1 = 1100\n" [run_log 0.3]
    }
}

harness::test convergence_garbled_figure_fails {
    harness::expect_error "*not a number*" {
        convergence::delta [run_log 0.2x] [run_log 0.3]
    }
}

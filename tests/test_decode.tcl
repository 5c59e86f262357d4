# ----------------------------------------------------------------------
# test_decode.tcl    summary of the detector decode figures
# ----------------------------------------------------------------------

source [file join $::root scripts decode.tcl]

harness::test decode_summary_known {
    lassign [decode::summary "error: rate 3.0\n246 checks, 2 errors\n"] checks errors
    harness::expect {$checks == 246 && $errors == 2} "read $checks checks and $errors errors"
}

harness::test decode_summary_order {
    lassign [decode::summary "12 checks, 240 errors"] checks errors
    harness::expect {$checks == 12 && $errors == 240} "read $checks checks and $errors errors"
}

harness::test decode_summary_missing_fails {
    harness::expect_error "no summary line*" { decode::summary "" }
}

harness::test decode_summary_garbled_fails {
    harness::expect_error "no summary line*" { decode::summary "246 checks, x errors" }
}

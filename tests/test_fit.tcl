# ----------------------------------------------------------------------
# test_fit.tcl    curve fit and constants files
# ----------------------------------------------------------------------

source [file join $root scripts fit.tcl]

# Known curve: T = 10 + 150 r + 5 r^2 on r = (dvbe - 40) / 32
proc known_samples {} {
    set samples {}
    foreach dvbe {42.0 48.0 55.0 61.0 68.0 74.0} {
        set r [expr {($dvbe - 40.0) / 32.0}]
        lappend samples [list [expr {10.0 + 150.0 * $r + 5.0 * $r * $r}] $dvbe]
    }
    return $samples
}

harness::test fit_known_curve {
    lassign [curve::constants [known_samples] 40.0 32.0] k0 k1 k2
    harness::expect {$k0 == 40960 && $k1 == 614400 && $k2 == 20480} "constants $k0 $k1 $k2"
}

harness::test fit_order_independent {
    set forward [curve::constants [known_samples] 40.0 32.0]
    set backward [curve::constants [lreverse [known_samples]] 40.0 32.0]
    harness::expect {$forward eq $backward} "$forward against $backward"
}

harness::test fit_temperature_sign {
    set constants [curve::constants [known_samples] 40.0 32.0]
    set hot [curve::temperature $constants 74.0 40.0 32.0]
    set cold [curve::temperature $constants 42.0 40.0 32.0]
    harness::expect {[harness::near $hot 175.0195 0.01] && [harness::near $cold 19.3945 0.01]} "$cold $hot"
}

harness::test constants_round_trip {
    set path [file join $root build tests curve_round_trip.svh]
    file mkdir [file dirname $path]
    curve::write_constants $path {-196608 675840 -1234}
    set back [curve::read_constants $path]
    harness::expect {$back eq {-196608 675840 -1234}} "read back $back"
}

harness::test constants_missing_name_fails {
    set path [file join $root build tests curve_garbled.svh]
    set handle [open $path w]
    puts $handle "localparam logic signed \[31:0\] CURVE_K0 = 32'sd1;"
    close $handle
    harness::expect_error "*CURVE_K1 not found*" { curve::read_constants $path }
}

harness::test sweep_missing_file_fails {
    harness::expect_error "*missing*" { curve::read_sweep /nonexistent/dvbe.txt }
}

harness::test sweep_garbled_line_fails {
    set path [file join $root build tests garbled_sweep.txt]
    set handle [open $path w]
    puts $handle "temp-sweep dvbe_mv\n-40 42.3\n27 nan-ish\n125 74.3"
    close $handle
    harness::expect_error "*unreadable line*" { curve::read_sweep $path }
}

harness::test sweep_too_short_fails {
    set path [file join $root build tests short_sweep.txt]
    set handle [open $path w]
    puts $handle "temp-sweep dvbe_mv\n-40 42.3"
    close $handle
    harness::expect_error "*3 needed*" { curve::read_sweep $path }
}

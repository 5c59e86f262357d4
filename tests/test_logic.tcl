# ----------------------------------------------------------------------
# test_logic.tcl    detector decode and whole conversions in Icarus
# ----------------------------------------------------------------------

harness::test detector_decode {
    set work [file join $::root build tests]
    file mkdir $work
    set image [file join $work detector_tb.vvp]
    exec iverilog -g2012 -I[file join $::root rtl] -o $image \
        [file join $::root tests cases detector_tb.sv] [file join $::root rtl loctherm_detector.sv] 2>@1
    set output [exec vvp -n $image]
    if {![regexp {(\d+) checks, (\d+) errors} $output -> checks errors]} {
        error "no summary line from the detector bench"
    }
    harness::expect {$checks >= 240 && $errors == 0} "$errors errors in $checks checks"
}

harness::test conversion_sequence {
    set work [file join $::root build tests]
    file mkdir $work
    set image [file join $work sequence_tb.vvp]
    set sources {}
    foreach name {loctherm_logic loctherm_detector loctherm_dem loctherm_solver} {
        lappend sources [file join $::root rtl $name.sv]
    }
    exec iverilog -g2012 -I[file join $::root rtl] -o $image \
        [file join $::root tests cases sequence_tb.sv] {*}$sources 2>@1
    set output [exec vvp -n $image]
    if {![regexp {(\d+) checks, (\d+) errors} $output -> checks errors]} {
        error "no summary line from the sequence bench"
    }
    harness::expect {$checks >= 9 && $errors == 0} "$errors errors in $checks checks"
}

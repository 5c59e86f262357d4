# ----------------------------------------------------------------------
# test_supply.tcl    supply bench figures and decks
# ----------------------------------------------------------------------

source [file join $::root scripts supply.tcl]

proc supply_output {code flag} {
    return "Circuit: supply\ncode = $code\nn1 = 1100\nerror_flag = $flag\nerror_c = 0.3\n"
}

harness::test supply_change_known {
    # 8 codes up from the low supply to the high one is +0.5 C
    set change [supply::change [supply_output 432 0] [supply_output 440 0]]
    harness::expect {[harness::near $change 0.5 1e-9]} "change $change"
}

harness::test supply_change_sign {
    # the same codes the other way round read -0.5 C, and a negative code counts
    set change [supply::change [supply_output 440 0] [supply_output 432 0]]
    harness::expect {[harness::near $change -0.5 1e-9]} "change $change"
    set change [supply::change [supply_output -16 0] [supply_output 16 0]]
    harness::expect {[harness::near $change 2.0 1e-9]} "change $change"
}

harness::test supply_change_error_flag {
    set change [supply::change [supply_output 432 0] [supply_output 432 1]]
    harness::expect {$change >= 1000} "change $change"
}

harness::test supply_change_missing_fails {
    harness::expect_error "no code*" {
        supply::change "Circuit: supply\nerror_flag = 0\n" [supply_output 432 0]
    }
}

harness::test supply_change_garbled_fails {
    harness::expect_error "code is not a number*" {
        supply::change [supply_output 4x2 0] [supply_output 432 0]
    }
}

harness::test supply_deck_follows_supply {
    set text [supply::deck $::root /header.spice /cells.spice 1.08]
    harness::expect {![regexp {(?n)^\.include\s+(benches|cells)/} $text]} "a relative include is left"
    harness::expect {![string match {*$ROOT*} $text]} "\$ROOT is left"
    set header [string first ".include /header.spice" $text]
    set supply [string first ".param vdd=1.08" $text]
    harness::expect {$header >= 0 && $supply > $header} "the supply does not follow the header"
    harness::expect {[regexp {(?n)^tran .* \$&bound$} $text]} "no bounded tran"
}

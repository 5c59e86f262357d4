# ----------------------------------------------------------------------
# test_readout.tcl    output pin readout of the benches
# ----------------------------------------------------------------------

# Writes a deck whose pins carry known conversions and reads one with
# benches/readout.ctl. Each conversion is {t_done code n1 n2 n3 error}.
proc readout_deck {conversions which} {
    set cycle 62.5e-9
    set sources {}
    set pins {}
    for {set k 0} {$k < 13} {incr k} { lappend pins [list temp$k temp $k] }
    for {set k 0} {$k < 14} {incr k} { lappend pins [list count$k count $k] }
    lappend pins {done done 0} {error error 0}
    foreach pin $pins {
        lassign $pin node kind bit
        set points {0 0}
        foreach conversion $conversions {
            lassign $conversion t_done code n1 n2 n3 flag
            set code [expr {$code & 0x1fff}]
            switch $kind {
                temp  { set spans [list [list $t_done 40] [list [expr {($code >> $bit) & 1}]]] }
                count {
                    set spans [list [list [expr {$t_done - 110 * $cycle}] [expr {$t_done - 60 * $cycle}] \
                                          [expr {$t_done - 10 * $cycle}] [expr {$t_done + 20 * $cycle}]] \
                                    [list [expr {($n1 >> $bit) & 1}] [expr {($n2 >> $bit) & 1}] \
                                          [expr {($n3 >> $bit) & 1}]]]
                }
                done  { set spans [list [list $t_done [expr {$t_done + $cycle}]] {1}] }
                error { set spans [list [list $t_done 40] [list $flag]] }
            }
            lassign $spans times levels
            foreach level $levels start [lrange $times 0 end-1] stop [lrange $times 1 end] {
                set volts [expr {$level ? 1.2 : 0.0}]
                if {$stop > 39.9} { set stop [expr {$t_done + 40 * $cycle}] }
                lappend points [expr {$start}] [lindex $points end] \
                               [expr {$start + 1e-10}] $volts \
                               [expr {$stop}] $volts [expr {$stop + 1e-10}] 0
            }
        }
        lappend sources "v$node $node 0 pwl($points)"
        lappend sources "r$node $node 0 1meg"
    }
    return [join [list "readout test" {*}$sources \
        ".control" "set num_threads=1" "tran 1n 16u" "let vdd_logic = 1.2" "set conversion = $which" \
        "source [file join $::root benches readout.ctl]" \
        {echo "code = $&code"} {echo "n1 = $&n1"} {echo "n2 = $&n2"} {echo "n3 = $&n3"} \
        {echo "error_flag = $&error_flag"} ".endc" ".end"] \n]
}

# Runs the deck and returns a dict of the printed figures.
proc run_readout {conversions which} {
    set work [file join $::root build tests]
    file mkdir $work
    set deck [file join $work readout_$which.sp]
    set handle [open $deck w]
    puts $handle [readout_deck $conversions $which]
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(code|n1|n2|n3|error_flag) = (-?[0-9.e+-]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set two_conversions {
    {6e-6  -37 1454 2618 2000 0}
    {14e-6 1234 1101 2203 1790 1}
}

harness::test readout_first_conversion {
    set figures [run_readout $::two_conversions 1]
    harness::expect {[dict get $figures code] == -37} "code [dict get $figures code]"
    harness::expect {[dict get $figures n1] == 1454 && [dict get $figures n2] == 2618 && [dict get $figures n3] == 2000} $figures
    harness::expect {[dict get $figures error_flag] == 0} $figures
}

harness::test readout_second_conversion {
    set figures [run_readout $::two_conversions 2]
    harness::expect {[dict get $figures code] == 1234} "code [dict get $figures code]"
    harness::expect {[dict get $figures n1] == 1101 && [dict get $figures n2] == 2203 && [dict get $figures n3] == 1790} $figures
    harness::expect {[dict get $figures error_flag] == 1} $figures
}

harness::test readout_no_done_fails {
    set figures [run_readout {{6e-6 -37 1454 2618 2000 0}} 2]
    harness::expect {![dict exists $figures code] || ![string is double -strict [dict get $figures code]]} \
        "a code was read without a done pulse: $figures"
}

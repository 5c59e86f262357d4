#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# curve.tcl    solver curve constants from DC runs of the pair
# ----------------------------------------------------------------------
# curve.tcl          writes rtl/loctherm_curve.svh
# curve.tcl --check  compares the committed constants with a fresh sweep

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here fit.tcl]

set low_mv    40.0
set span_mv   32.0
set limit_mv  0.02
set slope_mv  0.194
set header    [file join $root rtl loctherm_curve.svh]
set work      [file join $root build curve]

# ======================================================================
# DC sweep of the designed pair at the nominal model
# ======================================================================

proc sweep_pair {root work} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    file mkdir $work
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit [file join $work .spiceinit]
    set output [file join $work dvbe.txt]
    file delete -force $output

    set handle [open [file join $work pair_dc.sp] w]
    puts $handle [string map [list @MODELS@ $models @ROOT@ $root @OUTPUT@ $output] {pair DC sweep over temperature
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.lib @MODELS@/cornerCAP.lib cap_typ
.lib @MODELS@/cornerHBT.lib hbt_typ
.include @ROOT@/cells/bias.sp
.include @ROOT@/cells/pair.sp
.param vdd=1.2
vdd   vdd  0 {vdd}
ven   en   0 {vdd}
vsel  sel0 0 {vdd}
vlow  low  0 0
vchop chop 0 0
xbias vdd 0 en pbias nbias bias
xpair vdd 0 pbias nbias sel0 low low low low low low low low low chop sense_a sense_b pair
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc temp -45 130 5
let dvbe_low = v(sense_a) - v(sense_b)
alter vchop dc = 1.2
dc temp -45 130 5
let dvbe_high = v(sense_a) - v(sense_b)
let dvbe_mv = 500 * (dc1.dvbe_low + dc2.dvbe_high)
wrdata @OUTPUT@ dvbe_mv
.endc
.end}]
    close $handle

    set ::env(PDK) ihp-sg13g2
    set log [file join $work pair_dc.log]
    set status [catch {exec sh -c "cd '$work' && ngspice -b pair_dc.sp > '$log' 2>&1"} message]
    if {$status && ![file exists $output]} {
        error "ngspice failed on the pair sweep ($message), see $log"
    }
    return [curve::read_sweep $output]
}

# ======================================================================
# Main
# ======================================================================

set samples [sweep_pair $root $work]

if {[lindex $argv 0] eq "--check"} {
    set constants [curve::read_constants $header]
    set worst 0.0
    foreach sample $samples {
        lassign $sample temperature dvbe
        set error_mv [expr {([curve::temperature $constants $dvbe $low_mv $span_mv] - $temperature) * $slope_mv}]
        if {abs($error_mv) > abs($worst)} { set worst $error_mv }
    }
    puts [format "curve_error_mv = %.4f" $worst]
    if {abs($worst) > $limit_mv} {
        puts "curve check: FAIL, the constants are off the pair by more than $limit_mv mV"
        exit 1
    }
    puts "curve check: pass, within $limit_mv mV over [llength $samples] temperatures"
    exit 0
}

curve::write_constants $header [curve::constants $samples $low_mv $span_mv]
puts "wrote $header"

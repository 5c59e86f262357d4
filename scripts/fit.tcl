# ----------------------------------------------------------------------
# fit.tcl    curve fit and file helpers for the solver constants
# ----------------------------------------------------------------------

namespace eval curve {
    # Scale of the RTL constants: 1/4096 C per unit
    variable scale 4096
}

# ======================================================================
# Sweep files
# ======================================================================

# Reads an ngspice wrdata file of two columns with a header line.
proc curve::read_sweep {path} {
    if {![file exists $path]} { error "sweep file $path is missing" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set samples {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            error "unreadable line in $path: '$line'"
        }
        lappend samples $fields
    }
    if {[llength $samples] < 3} { error "sweep file $path holds [llength $samples] points, 3 needed" }
    return $samples
}

# ======================================================================
# Least squares
# ======================================================================

# Fits y = a0 + a1 x + a2 x^2 and returns {a0 a1 a2}.
proc curve::fit_quadratic {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "fit needs at least three matching points"
    }
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    foreach x $xs y $ys {
        for {set k 0} {$k < 5} {incr k} { lset s $k [expr {[lindex $s $k] + $x ** $k}] }
        for {set k 0} {$k < 3} {incr k} { lset t $k [expr {[lindex $t $k] + $y * $x ** $k}] }
    }
    set matrix {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} { lappend row [lindex $s [expr {$i + $j}]] }
        lappend row [lindex $t $i]
        lappend matrix $row
    }
    return [solve $matrix]
}

# Gaussian elimination with partial pivoting on an augmented matrix.
proc curve::solve {matrix} {
    set n [llength $matrix]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-30} { error "singular fit" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# ======================================================================
# Constants
# ======================================================================

# From {temperature dvbe_mv} samples to the RTL constants {K0 K1 K2}.
proc curve::constants {samples low_mv span_mv} {
    variable scale
    set ratios {}
    set temperatures {}
    foreach sample $samples {
        lassign $sample temperature dvbe
        lappend ratios [expr {($dvbe - $low_mv) / $span_mv}]
        lappend temperatures $temperature
    }
    set result {}
    foreach a [fit_quadratic $ratios $temperatures] {
        lappend result [expr {round($a * $scale)}]
    }
    return $result
}

# Temperature in C that the constants give at a ΔVbe in mV.
proc curve::temperature {constants dvbe_mv low_mv span_mv} {
    variable scale
    lassign $constants k0 k1 k2
    set r [expr {($dvbe_mv - $low_mv) / $span_mv}]
    return [expr {($k0 + $k1 * $r + $k2 * $r * $r) / double($scale)}]
}

# Reads {K0 K1 K2} back from the generated header.
proc curve::read_constants {path} {
    if {![file exists $path]} { error "constants file $path is missing" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach name {CURVE_K0 CURVE_K1 CURVE_K2} {
        if {![regexp "$name\\s*=\\s*(-?)32'sd(\\d+)" $text -> sign digits]} {
            error "$name not found in $path"
        }
        lappend result [expr {$sign eq "-" ? -$digits : $digits}]
    }
    return $result
}

proc curve::literal {value} {
    if {$value < 0} { return "-32'sd[expr {-$value}]" }
    return "32'sd$value"
}

proc curve::write_constants {path constants} {
    lassign $constants k0 k1 k2
    set handle [open $path w]
    puts $handle "// ----------------------------------------------------------------------"
    puts $handle "// loctherm_curve.svh    solver curve constants (generated)"
    puts $handle "// ----------------------------------------------------------------------"
    puts $handle "// Generated by scripts/curve.tcl from DC runs of cells/pair.sp at the"
    puts $handle "// nominal model. Do not edit; run 'make curve' instead."
    puts $handle "// temperature = (K0 + K1 r + K2 r^2) / 4096 C, r = (dVbe - 40.0 mV) / 32.0 mV"
    puts $handle ""
    puts $handle "localparam logic signed \[31:0\] CURVE_K0 = [literal $k0];"
    puts $handle "localparam logic signed \[31:0\] CURVE_K1 = [literal $k1];"
    puts $handle "localparam logic signed \[31:0\] CURVE_K2 = [literal $k2];"
    close $handle
}

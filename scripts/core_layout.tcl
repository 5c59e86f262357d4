# ----------------------------------------------------------------------
# core_layout.tcl    drawn ring, coarse counter and latch bank
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $MAGICRC scripts/core_layout.tcl
#   CORE_CELLS  blocks to draw (default: ring coarse_counter latch_bank)
#   CORE_OUT    folder for the .mag and .gds files (default: build/core)

set root [file dirname [file dirname [file normalize [info script]]]]
set blocks {ring coarse_counter latch_bank}
if {[info exists env(CORE_CELLS)] && $env(CORE_CELLS) ne ""} {
    set blocks $env(CORE_CELLS)
}
set out [file join $root build core]
if {[info exists env(CORE_OUT)] && $env(CORE_OUT) ne ""} {
    set out [file normalize $env(CORE_OUT)]
}
file mkdir $out
cd $out

# ======================================================================
# Drawing
# ======================================================================

# Coordinates are in um on a 5 nm grid. A leaf cell is drawn in its own
# Magic cell with its origin at the lower left corner of its frame. The
# procs take names that Magic's own commands do not use, because the kit's
# device generator calls Magic's snap, port, wire and instance.
set grid 0.005

proc on_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of a given width along a path of points, one rectangle a leg.
proc paint_wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A MOS from the kit's generator, one cell a size. Gate contacts face the
# channel between the rows: below a PMOS, above an NMOS.
proc mos {model width length} {
    global mos_cells
    set key "$model $width $length"
    if {![info exists mos_cells($key)]} {
        set pmos [string equal $model sg13_lv_pmos]
        set cell [magic::gencell_makecell sg13g2::$model w $width l $length nf 1 m 1 \
                      guard 0 topc [expr {!$pmos}] botc $pmos full_metal 1 \
                      viagate 0 viasrc 0 viadrn 0 doports 1]
        set mos_cells($key) $cell
    }
    return $mos_cells($key)
}

# Places a device cell with the generator's origin at x y.
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
}

# Places a drawn leaf cell with its origin at x y.
proc place_cell {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
}

# Starts an empty Magic cell.
proc begin {name} {
    load $name
    box -10000 -10000 10000 10000
    select area
    delete
    select clear
}

# Labels a port at x y on a metal layer, numbered in the schematic's order.
# The label sits on a patch of its metal in the top cell, because Magic
# moves a label that lies over a subcell's paint alone to space.
proc label_port {name index layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name FreeSans 0.1 0 0 0 c $layer
    magic::port make $index
}

proc finish {name} {
    select top cell
    puts "$name: [box width] x [box height] um"
    save $name
}

# ======================================================================
# Ring
# ======================================================================

# Every leaf cell of the ring shares one row plan: the NMOS row with its
# diffusion tops on ring_y(n_top), the PMOS row with its diffusion bottoms on
# ring_y(p_bottom), gate contacts facing the channel between them. Metal2 runs
# along the row, metal1 across it, and the ring's links run on metal5 in a
# band above and a band below the cell, reached on metal3. Band tracks sit
# 2.4 um apart, because coupling between ring nodes counts up to twice and
# costs more than the longer drops.
array set ring_y {
    band_b3   -5.25
    band_b2   -2.85
    band_b1   -0.45
    vss        0.30
    vn         2.30
    row_n      2.80
    n_top      3.40
    nbias      4.05
    stop       4.55
    cross_a    5.05
    cross_b    5.55
    run        6.05
    ictl       6.55
    p_bottom   7.10
    row_p      8.55
    vp         9.05
    vdd       12.76
    band_a1   13.46
    band_a2   15.86
    band_a3   18.26
}

# Phase wires run on metal4 between two shield wires over the rails, so
# that every phase has two neighbours at one spacing.
proc ring_phase_y {index} {
    return [expr {$::ring_y(vss) + ($index + 1) * ($::ring_y(vdd) - $::ring_y(vss)) / 11.0}]
}

# Stage and buffer columns of the ring cell, and the gaps that carry a
# stage output across both rows
array set ring_x {
    c0    0.55
    c1    2.15
    c2    3.75
    c3    5.25
    c4    6.35
    c5    7.85
    c6    8.95
    c7   10.05
    c8   11.45
    c9   12.55
    c10  13.95
    g23   4.50
    g45   7.10
    j2    2.15
    j5    9.30
    width 14.50
}

# ----------------------------------------------------------------------
# Leaf drawing
# ----------------------------------------------------------------------

# Magic's GDS output cuts a via only from a drawn via at least 0.2 um
# square (a 0.19 um cut and its 5 nm border).
proc ring_via {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        ring_cut $level $x $y
    }
}

# Via between metal N and metal N+1 alone, with its two landing pads
proc ring_cut {level x y} {
    set lower [lindex {metal1 metal2 metal3 metal4} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4 metal5} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Via stack from metal1 up to metal N (3 or 4) standing alone, its metal2
# pad lengthened along the row (or along a contact column) and its metal3
# pad along the drop so that each holds the metal's minimum area
proc ring_stack {x y top {along row}} {
    if {$along eq "row"} {
        set half_x 0.25
        set half_y 0.15
    } else {
        set half_x 0.15
        set half_y 0.25
    }
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via2   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    if {$top > 3} {
        ring_cut 3 $x $y
    }
}

# A PMOS on the row plan, its diffusion bottom on p_bottom
proc ring_pmos {x width length} {
    place [mos sg13_lv_pmos $width $length] $x [expr {$::ring_y(p_bottom) - 0.095 + $width / 2.0}]
}

# An NMOS on the row plan, its diffusion top on n_top. The generator draws
# a 0.15 um device with contact heads wider than its channel.
proc ring_nmos {x width length} {
    if {$width < 0.3} {
        set y [expr {$::ring_y(n_top) - 0.015}]
    } else {
        set y [expr {$::ring_y(n_top) + 0.095 - $width / 2.0}]
    }
    place [mos sg13_lv_nmos $width $length] $x $y
}

# Contact column of a device: side -1 left, 1 right. Offsets follow the
# generator: 0.255 um from the gate at 0.13 um length, 0.79 um at 1.2 um.
proc ring_contact_x {x side length} {
    set offset [expr {$length > 0.5 ? 0.79 : 0.255}]
    return [expr {$x + $side * $offset}]
}

# Metal1 along a contact column from y1 to y2 (the column is 0.26 um wide)
proc ring_strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc ring_p_contact_top {width} {
    return [expr {$::ring_y(p_bottom) + $width - 0.07}]
}

proc ring_n_contact_bottom {width} {
    if {$width < 0.3} {
        return [expr {$::ring_y(n_top) - 0.23}]
    }
    return [expr {$::ring_y(n_top) - $width + 0.07}]
}

# Gate contact rows: below the PMOS, above the NMOS
proc ring_p_gate {} {
    return [list [expr {$::ring_y(p_bottom) - 0.30}] [expr {$::ring_y(p_bottom) - 0.14}]]
}

proc ring_n_gate {} {
    return [list [expr {$::ring_y(n_top) + 0.14}] [expr {$::ring_y(n_top) + 0.30}]]
}

# An output across both rows: straps from the contact columns at x1 and x2
# in each row, joined by a bar at x through the channel. The bar keeps
# about 0.5 um from the gate lines beside it.
proc ring_output_bar {x1 x x2} {
    set n1 [ring_n_contact_bottom 0.15]
    set n2 [expr {$::ring_y(n_top) - 0.07}]
    set p1 [expr {$::ring_y(p_bottom) + 0.07}]
    set p2 [ring_p_contact_top 0.3]
    rect metal1 [expr {min($x1, $x - 0.1)}] $n1 [expr {max($x2, $x + 0.1)}] $n2
    rect metal1 [expr {min($x1, $x - 0.1)}] $p1 [expr {max($x2, $x + 0.1)}] $p2
    rect metal1 [expr {$x - 0.1}] $n1 [expr {$x + 0.1}] $p2
}

# Metal1 from the NMOS gate contact to the PMOS gate contact of a column
proc ring_gate_bar {x} {
    rect metal1 [expr {$x - 0.13}] [lindex [ring_n_gate] 0] [expr {$x + 0.13}] [lindex [ring_p_gate] 1]
}

# Rails with their taps, and the well over the PMOS row
proc ring_rails {width} {
    global ring_y
    rect metal1 0 [expr {$ring_y(vss) - 0.20}] $width [expr {$ring_y(vss) + 0.20}]
    rect metal1 0 [expr {$ring_y(vdd) - 0.20}] $width [expr {$ring_y(vdd) + 0.20}]
    rect psd    0.20 [expr {$ring_y(vss) - 0.15}] [expr {$width - 0.20}] [expr {$ring_y(vss) + 0.15}]
    rect psc    0.27 [expr {$ring_y(vss) - 0.08}] [expr {$width - 0.27}] [expr {$ring_y(vss) + 0.08}]
    rect nwell  0 [expr {$ring_y(p_bottom) - 0.31}] $width [expr {$ring_y(vdd) + 0.50}]
    rect nsd    0.20 [expr {$ring_y(vdd) - 0.15}] [expr {$width - 0.20}] [expr {$ring_y(vdd) + 0.15}]
    rect nsc    0.27 [expr {$ring_y(vdd) - 0.08}] [expr {$width - 0.27}] [expr {$ring_y(vdd) + 0.08}]
}

# Contact column tied to its row's rail
proc ring_to_vdd {x} {
    ring_strip $x [expr {$::ring_y(p_bottom) + 0.07}] $::ring_y(vdd)
}

proc ring_to_vss {x} {
    ring_strip $x $::ring_y(vss) [expr {$::ring_y(n_top) - 0.07}]
}

# A dummy column, a PMOS over an NMOS, with gate, drain and source of each
# on its own rail. Each gate contact joins the right contact column beside
# the diffusion.
proc ring_dummy_column {x pmos nmos length} {
    global ring_y
    set left  [ring_contact_x $x -1 $length]
    set right [ring_contact_x $x 1 $length]
    set gate_left [expr {$x - ($length > 0.5 ? 0.58 : 0.13)}]

    ring_pmos $x $pmos $length
    lassign [ring_p_gate] y1 y2
    ring_to_vdd $left
    ring_strip $right $y1 $ring_y(vdd)
    rect metal1 $gate_left $y1 $right $y2

    ring_nmos $x $nmos $length
    lassign [ring_n_gate] y1 y2
    ring_to_vss $left
    ring_strip $right $ring_y(vss) $y2
    rect metal1 $gate_left $y1 $right $y2
}

# Bias and control lines through a cell, on metal2 in the channel
proc ring_lines {x1 x2} {
    foreach line {nbias stop run ictl} {
        paint_wire metal2 0.2 $x1 $::ring_y($line) $x2 $::ring_y($line)
    }
}

# ----------------------------------------------------------------------
# Ring cell: one stage and its two phase buffers
# ----------------------------------------------------------------------

# Stage source and sink widths, as in cells/ring.sp
set ring_source 4.72
set ring_sink   2.36

proc ring_cell {} {
    global ring_x ring_y ring_source ring_sink
    begin ring_cell
    ring_rails $ring_x(width)
    ring_lines 0 $ring_x(width)

    # stage devices, pmos over nmos with a shared gate line
    ring_pmos $ring_x(c0) 0.6  0.13
    ring_nmos $ring_x(c0) 0.3  0.13
    ring_pmos $ring_x(c1) $ring_source 1.2
    ring_nmos $ring_x(c1) $ring_sink   1.2
    ring_pmos $ring_x(c2) 1.2  0.13
    ring_nmos $ring_x(c2) 0.6  0.13
    ring_pmos $ring_x(c3) 0.3  0.13
    ring_nmos $ring_x(c3) 0.15 0.13
    ring_pmos $ring_x(c4) 0.3  0.13
    ring_nmos $ring_x(c4) 0.15 0.13
    ring_pmos $ring_x(c5) 1.2  0.13
    ring_nmos $ring_x(c5) 0.6  0.13
    ring_pmos $ring_x(c6) 0.3  0.13
    ring_nmos $ring_x(c6) 0.3  0.13

    # contact columns
    foreach column {c0 c2 c3 c4 c5 c6 c7 c8 c9 c10} {
        set left($column)  [expr {$ring_x($column) - 0.255}]
        set right($column) [expr {$ring_x($column) + 0.255}]
    }
    set left(c1)  [expr {$ring_x(c1) - 0.79}]
    set right(c1) [expr {$ring_x(c1) + 0.79}]
    set p_low  [expr {$ring_y(p_bottom) + 0.07}]
    set n_high [expr {$ring_y(n_top) - 0.07}]
    set p_short [ring_p_contact_top 0.3]
    set n_short [ring_n_contact_bottom 0.3]

    # gate lines
    foreach column {c0 c2 c3 c4 c5 c6} {
        ring_gate_bar $ring_x($column)
    }
    lassign [ring_p_gate] p_gate_low p_gate_high
    lassign [ring_n_gate] n_gate_low n_gate_high
    rect metal1 [expr {$ring_x(c1) - 0.15}] [expr {$ring_y(ictl) - 0.15}] [expr {$ring_x(c1) + 0.15}] $p_gate_high
    rect metal1 [expr {$ring_x(c1) - 0.15}] $n_gate_low [expr {$ring_x(c1) + 0.15}] [expr {$ring_y(nbias) + 0.15}]
    ring_via $ring_x(c1) $ring_y(ictl)  2
    ring_via $ring_x(c1) $ring_y(nbias) 2
    ring_via $ring_x(c0) $ring_y(stop)  2
    ring_via $ring_x(c6) $ring_y(run)   2

    # vdd and vss
    ring_to_vdd $right(c1)
    ring_to_vdd $right(c6)
    ring_to_vss $left(c1)
    rect metal1 $right(c0) $n_short $left(c1) $n_high

    # vp: source column, switches and latch cut-off
    rect metal1 $right(c0) $p_low $left(c1) $p_short
    ring_strip $left(c2)  $p_low [expr {$ring_y(vp) + 0.15}]
    ring_strip $right(c5) $p_low [expr {$ring_y(vp) + 0.15}]
    paint_wire metal2 0.2 $left(c1) $ring_y(vp) $right(c5) $ring_y(vp)
    foreach x [list $left(c1) $left(c2) $right(c5)] {
        ring_via $x $ring_y(vp) 2
    }

    # vn: sink column, switches and latch cut-off
    rect metal1 $right(c1) $n_short $left(c2) $n_high
    rect metal1 $right(c5) $n_short $left(c6) $n_high
    ring_strip $left(c6) [expr {$ring_y(vn) - 0.15}] $n_high
    paint_wire metal2 0.2 $right(c1) $ring_y(vn) $left(c6) $ring_y(vn)
    ring_via $right(c1) $ring_y(vn) 2
    ring_via $left(c6)  $ring_y(vn) 2

    # lp and ln: latch sources
    rect metal1 $right(c3) $p_low $left(c4) $p_short
    rect metal1 $right(c3) [ring_n_contact_bottom 0.15] $left(c4) $n_high
    ring_strip $left(c0)  $p_low [expr {$ring_y(row_p) + 0.15}]
    ring_strip $right(c3) $p_low [expr {$ring_y(row_p) + 0.15}]
    paint_wire metal2 0.2 $left(c0) $ring_y(row_p) $right(c3) $ring_y(row_p)
    ring_via $left(c0)  $ring_y(row_p) 2
    ring_via $right(c3) $ring_y(row_p) 2
    ring_strip $right(c3) [expr {$ring_y(row_n) - 0.15}] $n_high
    ring_strip $right(c6) [expr {$ring_y(row_n) - 0.15}] $n_high
    paint_wire metal2 0.2 $right(c3) $ring_y(row_n) $right(c6) $ring_y(row_n)
    ring_via $right(c3) $ring_y(row_n) 2
    ring_via $right(c6) $ring_y(row_n) 2

    # out_a: switch and latch drains across both rows, force drain, latch gate
    ring_output_bar $right(c2) $ring_x(g23) $left(c3)
    ring_strip $left(c0)  [expr {$ring_y(row_n) - 0.15}] $n_high
    ring_strip $right(c2) [expr {$ring_y(row_n) - 0.15}] $n_high
    paint_wire metal2 0.2 $left(c0) $ring_y(row_n) $right(c2) $ring_y(row_n)
    ring_via $left(c0)  $ring_y(row_n) 2
    ring_via $right(c2) $ring_y(row_n) 2
    paint_wire metal2 0.2 $ring_x(g23) $ring_y(cross_a) $ring_x(c4) $ring_y(cross_a)
    ring_via $ring_x(g23) $ring_y(cross_a) 2
    ring_via $ring_x(c4)  $ring_y(cross_a) 2

    # out_b: the same on the other side, force drain in the pmos row
    ring_output_bar $right(c4) $ring_x(g45) $left(c5)
    ring_strip $left(c5) $p_low [expr {$ring_y(row_p) + 0.15}]
    ring_strip $left(c6) $p_low [expr {$ring_y(row_p) + 0.15}]
    paint_wire metal2 0.2 $left(c5) $ring_y(row_p) $left(c6) $ring_y(row_p)
    ring_via $left(c5) $ring_y(row_p) 2
    ring_via $left(c6) $ring_y(row_p) 2
    paint_wire metal2 0.2 $ring_x(c3) $ring_y(cross_b) $ring_x(g45) $ring_y(cross_b)
    ring_via $ring_x(c3)  $ring_y(cross_b) 2
    ring_via $ring_x(g45) $ring_y(cross_b) 2

    # phase buffers: a small inverter on the node, then the phase driver
    foreach {first second} {c7 c8 c9 c10} {
        ring_pmos $ring_x($first)  0.3  0.13
        ring_nmos $ring_x($first)  0.15 0.13
        ring_pmos $ring_x($second) 1.0  0.13
        ring_nmos $ring_x($second) 0.5  0.13
        ring_gate_bar $ring_x($first)
        ring_gate_bar $ring_x($second)
        foreach column [list $first $second] {
            ring_to_vdd $left($column)
            ring_to_vss $left($column)
        }
        set middle [expr {$ring_x($first) + 0.70}]
        ring_output_bar $right($first) $middle $right($first)
        rect metal1 $middle 5.90 $ring_x($second) 6.10
        set out $right($second)
        ring_stack $out [expr {[ring_n_contact_bottom 0.5] + 0.18}] 3 column
        ring_stack $out 7.60 3 column
        paint_wire metal3 0.3 $out [expr {[ring_n_contact_bottom 0.5] + 0.18}] $out 7.60
    }
    finish ring_cell
}

# ----------------------------------------------------------------------
# Control cell: enable gate, run inverter and the stage current mirror
# ----------------------------------------------------------------------

# Columns k0 (en), k1 (ring_on), k2 (run inverter), k3 (nmos bias copy)
# and k4, k5 (the input diode in two halves)
array set ring_k {
    k0    0.55
    k1    1.95
    k2    3.05
    k3    4.80
    k4    7.10
    k5    9.20
    width 10.40
}

proc ring_control {} {
    global ring_k ring_y
    begin ring_control
    ring_rails $ring_k(width)
    rect nwell -0.35 [expr {$ring_y(p_bottom) - 0.31}] 0 [expr {$ring_y(vdd) + 0.50}]
    set p_low   [expr {$ring_y(p_bottom) + 0.07}]
    set n_high  [expr {$ring_y(n_top) - 0.07}]
    set p_short [ring_p_contact_top 0.3]
    set n_short [ring_n_contact_bottom 0.3]
    lassign [ring_p_gate] p_gate_low p_gate_high
    lassign [ring_n_gate] n_gate_low n_gate_high

    # devices
    ring_pmos $ring_k(k0) 0.3  0.13
    ring_nmos $ring_k(k0) 0.3  0.13
    ring_pmos $ring_k(k1) 0.3  0.13
    ring_nmos $ring_k(k1) 0.3  0.13
    ring_pmos $ring_k(k2) 0.3  0.13
    ring_nmos $ring_k(k2) 0.15 0.13
    ring_pmos $ring_k(k3) 1.0  1.2
    ring_nmos $ring_k(k3) 0.5  1.2
    ring_pmos $ring_k(k4) 2.0  1.2
    ring_pmos $ring_k(k5) 2.0  1.2
    foreach column {k0 k1 k2} {
        ring_gate_bar $ring_k($column)
    }

    # en and ring_on in from the left
    paint_wire metal2 0.2 0 $ring_y(cross_a) $ring_k(k0) $ring_y(cross_a)
    ring_via $ring_k(k0) $ring_y(cross_a) 2
    paint_wire metal2 0.2 0 $ring_y(cross_b) $ring_k(k1) $ring_y(cross_b)
    ring_via $ring_k(k1) $ring_y(cross_b) 2

    # stop: nand output across both rows, out to the stages and the inverter
    set bar [expr {$ring_k(k0) + 0.385}]
    rect metal1 $bar $n_short [expr {$bar + 0.2}] $p_short
    rect metal1 $bar $p_low [expr {$ring_k(k1) - 0.255}] $p_short
    ring_via [expr {$bar + 0.1}] $ring_y(stop) 2
    paint_wire metal2 0.2 [expr {$bar + 0.1}] $ring_y(stop) $ring_k(width) $ring_y(stop)
    ring_via $ring_k(k2) $ring_y(stop) 2

    # nand pull-down stack
    set stack_left  [expr {$ring_k(k0) - 0.255}]
    set stack_right [expr {$ring_k(k1) - 0.255}]
    ring_strip $stack_left  [expr {$ring_y(row_n) - 0.15}] $n_high
    ring_strip $stack_right [expr {$ring_y(row_n) - 0.15}] $n_high
    paint_wire metal2 0.2 $stack_left $ring_y(row_n) $stack_right $ring_y(row_n)
    ring_via $stack_left  $ring_y(row_n) 2
    ring_via $stack_right $ring_y(row_n) 2
    ring_to_vdd [expr {$ring_k(k0) - 0.255}]
    ring_to_vdd [expr {$ring_k(k1) + 0.255}]
    ring_to_vss [expr {$ring_k(k1) + 0.255}]

    # run
    set bar [expr {$ring_k(k2) + 0.385}]
    rect metal1 $bar [ring_n_contact_bottom 0.15] [expr {$bar + 0.2}] $p_short
    ring_via [expr {$bar + 0.1}] $ring_y(run) 2
    paint_wire metal2 0.2 [expr {$bar + 0.1}] $ring_y(run) $ring_k(width) $ring_y(run)
    ring_to_vdd [expr {$ring_k(k2) - 0.255}]
    ring_to_vss [expr {$ring_k(k2) - 0.255}]

    # nbias: copy of ictl into the nmos diode
    set bar [expr {$ring_k(k3) + 0.92}]
    rect metal1 $bar [ring_n_contact_bottom 0.5] [expr {$bar + 0.2}] [ring_p_contact_top 1.0]
    rect metal1 [expr {$ring_k(k3) - 0.58}] $n_gate_low [expr {$bar + 0.2}] $n_gate_high
    ring_via [expr {$bar + 0.1}] $ring_y(nbias) 2
    paint_wire metal2 0.2 [expr {$bar + 0.1}] $ring_y(nbias) $ring_k(width) $ring_y(nbias)
    ring_to_vdd [expr {$ring_k(k3) - 0.79}]
    ring_to_vss [expr {$ring_k(k3) - 0.79}]

    # ictl: input diode, and the gates of the bias copy
    paint_wire metal2 0.2 0 $ring_y(ictl) $ring_k(width) $ring_y(ictl)
    foreach column {k3 k4 k5} {
        set x $ring_k($column)
        rect metal1 [expr {$x - 0.15}] [expr {$ring_y(ictl) - 0.15}] [expr {$x + 0.15}] $p_gate_high
        ring_via $x $ring_y(ictl) 2
    }
    foreach column {k4 k5} {
        set x $ring_k($column)
        ring_to_vdd [expr {$x - 0.79}]
        ring_strip [expr {$x + 0.79}] $p_gate_low [ring_p_contact_top 2.0]
        rect metal1 [expr {$x - 0.58}] $p_gate_low [expr {$x + 0.79}] $p_gate_high
    }
    finish ring_control
}

# ----------------------------------------------------------------------
# End cells
# ----------------------------------------------------------------------

# The buffer half of a ring cell, tied off, left of the first stage
proc ring_dummy_buffers {} {
    global ring_x
    begin ring_dummy_buffers
    set offset [expr {$ring_x(c6) + 0.55}]
    set width [expr {$ring_x(width) - $offset}]
    ring_rails $width
    ring_lines 0 $width
    foreach {column pmos nmos} {c7 0.3 0.15 c8 1.0 0.5 c9 0.3 0.15 c10 1.0 0.5} {
        set x [expr {$ring_x($column) - $offset}]
        ring_dummy_column $x $pmos $nmos 0.13
    }
    finish ring_dummy_buffers
}

# The stage half of a ring cell, tied off, right of the last buffers
proc ring_dummy_stage {} {
    global ring_x ring_source ring_sink
    begin ring_dummy_stage
    set width [expr {$ring_x(c6) + 0.55}]
    ring_rails $width
    foreach {column pmos nmos length} [list c0 0.6 0.3 0.13  c1 $ring_source $ring_sink 1.2  c2 1.2 0.6 0.13 \
                                           c3 0.3 0.15 0.13  c4 0.3 0.15 0.13  c5 1.2 0.6 0.13 \
                                           c6 0.3 0.3 0.13] {
        ring_dummy_column $ring_x($column) $pmos $nmos $length
    }
    finish ring_dummy_stage
}

# Copies of the counter's clock input on the eight phases that do not
# clock the counter, so that every phase wire carries the same gate
array set ring_loaded {0 1 1 2 2 3 3 4 4 6 5 7 6 8 7 9}
set ring_load_pitch 1.40

proc ring_loads {} {
    global ring_y ring_loaded ring_load_pitch
    begin ring_loads
    set width [expr {8 * $ring_load_pitch + 0.2}]
    ring_rails $width
    rect nwell $width [expr {$ring_y(p_bottom) - 0.31}] [expr {$width + 0.35}] [expr {$ring_y(vdd) + 0.50}]
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {0.55 + $i * $ring_load_pitch}]
        ring_pmos $x 1.0 0.13
        ring_nmos $x 0.5 0.13
        ring_gate_bar $x
        ring_to_vdd [expr {$x - 0.255}]
        ring_to_vss [expr {$x - 0.255}]
        set drain [expr {$x + 0.385}]
        rect metal1 $drain [ring_n_contact_bottom 0.5] [expr {$drain + 0.2}] [ring_p_contact_top 1.0]
        set phase_y [ring_phase_y $ring_loaded($i)]
        ring_stack $x 5.30 3
        paint_wire metal3 0.3 $x 5.30 $x $phase_y
        ring_cut 3 $x $phase_y
    }
    finish ring_loads
}

# ----------------------------------------------------------------------
# Ring block
# ----------------------------------------------------------------------

# Cell positions 0 to 4 hold stages 1 5 2 4 3, so that no link spans more
# than two cells. Each node: its band, its track (1 nearest the cell) and
# its drops as cell position and column. A drop at c2 or c5 is a stage
# input, at g23 or g45 a stage output, at c7 or c9 a phase buffer input.
# out_a and in_b leave upwards and out_b and in_a downwards, so that no
# stage input drop runs beside an output drop. Stage 1 (position 0) takes
# its inputs the other way round, which an odd ring needs once, so its two
# input drops are moved on metal2 to j2 and j5, away from its outputs.
set ring_nodes {
    a5 a 1 {1 g23  1 c7  0 j2}
    b2 a 1 {2 g23  2 c7  4 c5}
    a1 a 2 {0 g23  0 c7  2 c5}
    a3 a 2 {4 g23  4 c7  3 c5}
    b4 a 3 {3 g23  3 c7  1 c5}
    b5 b 1 {1 g45  1 c9  0 j5}
    a2 b 1 {2 g45  2 c9  4 c2}
    b1 b 2 {0 g45  0 c9  2 c2}
    b3 b 2 {4 g45  4 c9  3 c2}
    a4 b 3 {3 g45  3 c9  1 c2}
}

# Phase of each buffer output by cell position: c8 (out_a) and c10 (out_b)
set ring_phases {
    0 {0 5}
    1 {4 9}
    2 {1 6}
    3 {3 8}
    4 {2 7}
}

proc draw_ring {} {
    global ring_x ring_y ring_k ring_nodes ring_phases ring_load_pitch
    ring_cell
    ring_control
    ring_dummy_buffers
    ring_dummy_stage
    ring_loads

    begin ring
    set buffers_width [expr {$ring_x(width) - $ring_x(c6) - 0.55}]
    set first [expr {$ring_k(width) + $buffers_width}]
    place_cell ring_control 0 0
    place_cell ring_dummy_buffers $ring_k(width) 0
    for {set position 0} {$position < 5} {incr position} {
        place_cell ring_cell [expr {$first + $position * $ring_x(width)}] 0
    }
    set dummy [expr {$first + 5 * $ring_x(width)}]
    place_cell ring_dummy_stage $dummy 0
    set loads [expr {$dummy + $ring_x(c6) + 0.55}]
    place_cell ring_loads $loads 0
    set right [expr {$loads + 8 * $ring_load_pitch + 0.2}]

    # links: metal5 band track, drops on metal3 to the channel
    array set drop_row {c2 cross_b g23 cross_a c5 cross_a g45 cross_b c7 cross_a c9 cross_b j2 cross_b j5 cross_a}
    array set jog_from {j2 c2 j5 c5}
    foreach {node band track drops} $ring_nodes {
        set band_y $ring_y(band_$band$track)
        set xs {}
        foreach {position column} $drops {
            set cell_x [expr {$first + $position * $ring_x(width)}]
            set x [expr {$cell_x + $ring_x($column)}]
            lappend xs $x
            set row_y $ring_y($drop_row($column))
            if {$column eq "g23" || $column eq "g45"} {
                ring_via $x $row_y 3
            } elseif {[info exists jog_from($column)]} {
                set gate_x [expr {$cell_x + $ring_x($jog_from($column))}]
                ring_via $gate_x $row_y 2
                paint_wire metal2 0.2 $gate_x $row_y $x $row_y
                ring_cut 2 $x $row_y
            } else {
                ring_stack $x $row_y 3
            }
            paint_wire metal3 0.2 $x $row_y $x $band_y
            ring_cut 3 $x $band_y
            # The metal4 pad is lengthened along the band to hold the
            # metal's minimum area.
            rect metal4 [expr {$x - 0.25}] [expr {$band_y - 0.15}] [expr {$x + 0.25}] [expr {$band_y + 0.15}]
            ring_cut 4 $x $band_y
        }
        set xs [lsort -real $xs]
        paint_wire metal5 0.2 [lindex $xs 0] $band_y [lindex $xs end] $band_y
    }

    # phase wires: one length each, from the first cell to the right edge
    for {set phase 0} {$phase < 10} {incr phase} {
        set y [ring_phase_y $phase]
        paint_wire metal4 0.2 $first $y $right $y
    }
    foreach {position phases} $ring_phases {
        foreach column {c8 c10} phase $phases {
            set x [expr {$first + $position * $ring_x(width) + $ring_x($column) + 0.255}]
            set y [ring_phase_y $phase]
            set low [expr {[ring_n_contact_bottom 0.5] + 0.18}]
            paint_wire metal3 0.3 $x [expr {min($y, $low)}] $x [expr {max($y, 7.60)}]
            ring_cut 3 $x $y
        }
    }

    # shields over the rails, tied down at the right edge
    foreach rail {vss vdd} {
        set y $ring_y($rail)
        paint_wire metal4 0.2 $first $y $right $y
        set x [expr {$right - 0.5}]
        ring_via $x $y 4
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }

    # ports
    label_port vdd     1 metal1 0.1 $ring_y(vdd)
    label_port vss     2 metal1 0.1 $ring_y(vss)
    label_port en      3 metal2 0.1 $ring_y(cross_a)
    label_port ring_on 4 metal2 0.1 $ring_y(cross_b)
    label_port ictl    5 metal2 0.1 $ring_y(ictl)
    for {set phase 0} {$phase < 10} {incr phase} {
        label_port ph$phase [expr {6 + $phase}] metal4 [expr {$right - 0.1}] [ring_phase_y $phase]
    }
    finish ring
}

# ======================================================================
# Coarse counter
# ======================================================================

# Every cell of a row shares one frame: vss rail and substrate taps at the
# bottom, the NMOS with their diffusion tops on one line, a channel of ten
# metal2 tracks, the PMOS with their diffusion bottoms on one line, and the
# n-well taps under the vdd rail at the top. A column holds a PMOS over an
# NMOS at one x. Inside the channel metal1 runs vertically only: gates at
# the column's x, sources and drains 0.39 um to either side. The frame
# takes an NMOS of up to 1.2 um and a PMOS of up to 2.4 um.
set cc_row      11.40
set cc_nmos_top 1.95
set cc_pmos_bot 7.69
set cc_well_bot 4.80
set cc_height   11.14
set cc_vdd_rail 10.75
set cc_flop     7.20
set cc_mux      3.40
set cc_output   {1.2 2.4}
set cc_evaluate 1.2
set cc_hold     {0.8 1.2}
set cc_clock    {0.5 1.0}
set cc_buffer   {1.0 2.0}

# Tracks 3 to 7 are spread to cut the coupling between g0 to g3 and n1.
proc cc_track {index} {
    return [lindex {0 2.51 2.93 3.35 3.98 4.61 5.24 5.87 6.29 6.71 7.13} $index]
}

# Rails, taps and n-well across a cell of the given width.
# The n-well tap stops short of a row's outer ends by its well enclosure.
proc cc_frame {width {left 0.0} {right 0.0}} {
    rect psd    0.0 0.00 $width 0.30
    rect psc    0.1 0.07 [expr {$width - 0.1}] 0.23
    rect metal1 0.0 0.01 $width 0.29
    rect nwell  0.0 $::cc_well_bot $width $::cc_height
    rect nsd    $left 10.60 [expr {$width - $right}] 10.90
    rect nsc    [expr {$left + 0.1}] 10.67 [expr {$width - $right - 0.1}] 10.83
    rect metal1 0.0 10.61 $width 10.89
}

# Devices at a column centre, aligned to the frame.
proc cc_nmos {width x} {
    set top [expr {$width < 0.3 ? 0.015 : $width / 2.0 - 0.095}]
    place [mos sg13_lv_nmos $width 0.13] $x [expr {$::cc_nmos_top - $top}]
}

proc cc_pmos {width x} {
    place [mos sg13_lv_pmos $width 0.13] $x [expr {$::cc_pmos_bot + $width / 2.0 - 0.095}]
}

# Via1 with its metal1 end caps vertical and its metal2 end caps horizontal.
# Magic cuts a 0.19 um via only from a 0.2 um square, so every via here is
# painted 0.2 um square.
proc cc_via1 {x y} {
    rect via1   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
}

# Via from metal N to N+1 on horizontal pads long enough for the area rule.
proc cc_viaup {level x y} {
    set lower [lindex {metal1 metal2 metal3 metal4} [expr {$level - 1}]]
    set upper [lindex {metal1 metal2 metal3 metal4 metal5} $level]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $lower [expr {$x - 0.37}] [expr {$y - 0.1}] [expr {$x + 0.37}] [expr {$y + 0.1}]
    rect $upper [expr {$x - 0.37}] [expr {$y - 0.1}] [expr {$x + 0.37}] [expr {$y + 0.1}]
}

# Horizontal wire on a track between two via centres.
proc cc_run {layer index x1 x2} {
    set y [cc_track $index]
    rect $layer [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

# Source or drain on side -1 or +1 of a column, down to vss or up to vdd.
proc cc_vss {x side} {
    set inner [expr {$x + $side * 0.155}]
    set outer [expr {$x + $side * 0.385}]
    rect metal1 $inner 0.15 $outer [expr {$::cc_nmos_top - 0.07}]
}

proc cc_vdd {x side} {
    set inner [expr {$x + $side * 0.155}]
    set outer [expr {$x + $side * 0.385}]
    rect metal1 $inner [expr {$::cc_pmos_bot + 0.07}] $outer $::cc_vdd_rail
}

# Source or drain into the channel: NMOS up to a track, PMOS down to one,
# or the two linked across the whole channel.
proc cc_nup {x side index} {
    set y [cc_track $index]
    rect metal1 [expr {$x + $side * 0.31}] [expr {$::cc_nmos_top - 0.23}] [expr {$x + $side * 0.47}] $y
    cc_via1 [expr {$x + $side * 0.39}] $y
}

proc cc_pdown {x side index} {
    set y [cc_track $index]
    rect metal1 [expr {$x + $side * 0.31}] $y [expr {$x + $side * 0.47}] [expr {$::cc_pmos_bot + 0.23}]
    cc_via1 [expr {$x + $side * 0.39}] $y
}

proc cc_span {x side} {
    rect metal1 [expr {$x + $side * 0.31}] [expr {$::cc_nmos_top - 0.23}] \
                [expr {$x + $side * 0.47}] [expr {$::cc_pmos_bot + 0.23}]
}

# A PMOS source or drain led out sideways before it turns down, where an
# NMOS of another net takes the inner position below it.
proc cc_pjog {x side index} {
    set y [cc_track $index]
    set bottom [expr {$::cc_pmos_bot + 0.07}]
    set top    [expr {$::cc_pmos_bot + 0.23}]
    rect metal1 [expr {$x + $side * 0.125}] $bottom [expr {$x + $side * 0.87}] $top
    rect metal1 [expr {$x + $side * 0.71}] $y [expr {$x + $side * 0.87}] $top
    cc_via1 [expr {$x + $side * 0.79}] $y
}

# Sources or drains of neighbouring devices joined at their contacts.
proc cc_njoin {x1 x2} {
    rect metal1 [expr {$x1 + 0.125}] [expr {$::cc_nmos_top - 0.23}] [expr {$x2 - 0.125}] [expr {$::cc_nmos_top - 0.07}]
}

proc cc_pjoin {x1 x2} {
    rect metal1 [expr {$x1 + 0.125}] [expr {$::cc_pmos_bot + 0.07}] [expr {$x2 - 0.125}] [expr {$::cc_pmos_bot + 0.23}]
}

# Gates: PMOS and NMOS of a column tied, or each alone to a track.
proc cc_gate {x} {
    rect metal1 [expr {$x - 0.08}] [expr {$::cc_nmos_top + 0.14}] [expr {$x + 0.08}] [expr {$::cc_pmos_bot - 0.14}]
}

proc cc_ngate {x index} {
    set y [cc_track $index]
    rect metal1 [expr {$x - 0.08}] [expr {$::cc_nmos_top + 0.14}] [expr {$x + 0.08}] $y
    cc_gatevia $x $index
}

proc cc_pgate {x index} {
    set y [cc_track $index]
    rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$::cc_pmos_bot - 0.14}]
    cc_gatevia $x $index
}

# A gate's via on the first or last track, filled out to the gate contact
# to close the notch between them.
proc cc_gatevia {x index} {
    set y [cc_track $index]
    cc_via1 $x $y
    if {$index == 1} {
        rect metal1 [expr {$x - 0.13}] [expr {$::cc_nmos_top + 0.14}] [expr {$x + 0.13}] $y
    } elseif {$index == 10} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$::cc_pmos_bot - 0.14}]
    }
}

# ----------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------

# Columns at 0.6 + 1.2 k. Tracks: ckb on 1, x and qb on 3, so that qb does
# not run beside ckb; d enters on the first column's gate and q leaves on
# the last column's right side.
proc cc_draw_flop {} {
    lassign $::cc_output output_n output_p
    lassign $::cc_hold hold_n hold_p
    begin coarse_counter_flop
    cc_frame $::cc_flop

    # input stage
    cc_pmos 0.3 0.6
    cc_nmos 0.3 0.6
    cc_vdd  0.6 -1
    cc_pdown 0.6 1 3
    cc_vss  0.6 -1
    cc_njoin 0.6 1.8
    cc_gate 0.6

    cc_pmos $::cc_evaluate 1.8
    cc_nmos 0.3 1.8
    cc_vdd  1.8 -1
    cc_pjoin 1.8 3.0
    cc_nup  1.8 1 3
    cc_gate 1.8
    cc_gatevia 1.8 1

    # evaluate stage
    cc_pmos $::cc_evaluate 3.0
    cc_nmos 0.15 3.0
    cc_vss  3.0 -1
    cc_span 3.0 1
    cc_pgate 3.0 3
    cc_ngate 3.0 1

    # hold stage
    cc_pmos $hold_p 4.2
    cc_nmos $hold_n 4.2
    cc_vdd  4.2 -1
    cc_vss  4.2 -1
    cc_pjoin 4.2 5.4
    cc_nup  4.2 1 3
    cc_gate 4.2
    rect metal1 3.31 [expr {[cc_track 5] - 0.08}] 4.28 [expr {[cc_track 5] + 0.08}]

    cc_pmos $hold_p 5.4
    cc_pdown 5.4 1 3
    cc_pgate 5.4 1

    # output stage
    cc_pmos $output_p 6.6
    cc_nmos $output_n 6.6
    cc_vdd  6.6 -1
    cc_vss  6.6 -1
    cc_span 6.6 1
    cc_gate 6.6
    cc_gatevia 6.6 3

    # tracks
    cc_run metal2 1 0.145 [expr {$::cc_flop - 0.145}]
    cc_run metal2 3 0.99 3.0
    cc_run metal2 3 4.59 6.6
    finish coarse_counter_flop
}

# ----------------------------------------------------------------------
# Clock input and rail strap
# ----------------------------------------------------------------------

# The phase enters on track 5 and ckb leaves on track 1 at the right edge.
# The first gate is the phase's own load, and two buffers follow it, the
# last in two columns.
proc cc_draw_clock {} {
    lassign $::cc_clock clock_n clock_p
    lassign $::cc_buffer buffer_n buffer_p
    begin coarse_counter_clock
    cc_frame 4.8
    foreach {x n p} [list 0.6 $clock_n $clock_p 1.8 $buffer_n $buffer_p \
                         3.0 $buffer_n $buffer_p 4.2 $buffer_n $buffer_p] {
        cc_pmos $p $x
        cc_nmos $n $x
        cc_vdd  $x -1
        cc_vss  $x -1
        cc_span $x 1
        cc_gate $x
    }
    cc_gatevia 0.6 5

    # stage to stage
    rect metal1 0.91 [expr {[cc_track 6] - 0.08}] 1.88 [expr {[cc_track 6] + 0.08}]
    rect metal1 2.11 [expr {[cc_track 8] - 0.08}] 3.08 [expr {[cc_track 8] + 0.08}]
    cc_gatevia 3.0 8
    cc_gatevia 4.2 8
    cc_run metal2 8 3.0 4.2

    # ckb out
    cc_via1 3.39 [cc_track 1]
    cc_via1 4.59 [cc_track 1]
    cc_run metal2 1 3.39 4.655
    finish coarse_counter_clock
}

# Metal3 straps tie the rails of the copy row to those of the counter row.
proc cc_draw_strap {} {
    begin coarse_counter_strap
    cc_frame 1.2 0.3
    finish coarse_counter_strap
}

# ----------------------------------------------------------------------
# Next state
# ----------------------------------------------------------------------

# A complement: gate on a track, output on the right side to a track.
proc cc_inverter {x input output} {
    cc_pmos 0.3 $x
    cc_nmos 0.15 $x
    cc_vdd  $x -1
    cc_vss  $x -1
    cc_span $x 1
    cc_gate $x
    cc_gatevia $x $input
    cc_via1 [expr {$x + 0.39}] [cc_track $output]
}

# A two-input multiplexer of transmission gates, out = select ? a : b.
# The first column holds the NMOS of a and the PMOS of b, both gated by the
# select, the second the PMOS of a and the NMOS of b, gated by its
# complement. Where an input's PMOS and NMOS meet on one side from tracks
# too close, the PMOS is led out sideways.
proc cc_multiplexer {origin select complement a b out} {
    set first  [expr {$origin + 1.1}]
    set second [expr {$origin + 2.3}]
    foreach x [list $first $second] {
        cc_pmos 0.3 $x
        cc_nmos 0.3 $x
        cc_gate $x
    }
    cc_gatevia $first  $select
    cc_gatevia $second $complement

    # output
    cc_span  $first 1
    cc_pjoin $first $second
    cc_njoin $first $second

    # input a: NMOS left of the first column, PMOS right of the second
    cc_nup $first -1 $a
    if {$b >= $a + 2} {
        cc_pdown $first -1 $b
        set b_first [expr {$first - 0.39}]
    } else {
        cc_pjog $first -1 $b
        set b_first [expr {$first - 0.79}]
    }
    cc_nup $second 1 $b
    if {$a >= $b + 2} {
        cc_pdown $second 1 $a
        set a_second [expr {$second + 0.39}]
    } else {
        cc_pjog $second 1 $a
        set a_second [expr {$second + 0.79}]
    }
    cc_run metal2 $a [expr {$first - 0.39}] $a_second
    cc_run metal2 $b $b_first [expr {$second + 0.39}]
    cc_via1 [expr {$first + 0.39}] [cc_track $out]
}

# Tracks: g0 to g3 on 4 to 7, n0 on 1, n1 on 3, n3 on 2, n2 and m2 on 10,
# x23 and m3 on 9, y23 on 8. Each d leaves through a metal3 bus on the
# track of its flip-flop's input (d0 10, d1 9, d2 8, d3 2).
proc cc_draw_logic {} {
    global cc_logic_d
    begin coarse_counter_logic
    set width [expr {5 * 1.2 + 7 * $::cc_mux}]
    cc_frame $width 0.0 0.3

    # complements
    cc_inverter 0.6 4 1
    cc_inverter 1.8 5 3
    cc_inverter 3.0 6 10
    cc_inverter 4.2 7 2

    # g2 xor g3, and its complement
    set origin 4.8
    cc_multiplexer $origin 7 2 10 6 9
    set x23 [expr {$origin + 1.49}]
    set origin [expr {$origin + $::cc_mux}]
    cc_inverter [expr {$origin + 0.6}] 9 8
    set y23 [expr {$origin + 0.99}]
    set origin [expr {$origin + 1.2}]

    # bits 0 and 1
    cc_multiplexer $origin 5 3 9 8 10
    dict set cc_logic_d 0 [list [expr {$origin + 1.49}] 10]
    set x23_end [expr {$origin + 1.1 - 0.39}]
    set origin [expr {$origin + $::cc_mux}]
    cc_multiplexer $origin 4 1 8 5 9
    dict set cc_logic_d 1 [list [expr {$origin + 1.49}] 9]
    set y23_end [expr {$origin + 2.3 + 0.39}]
    set origin [expr {$origin + $::cc_mux}]

    # bit 2
    cc_multiplexer $origin 4 1 6 2 10
    set m2 [expr {$origin + 1.49}]
    set n3_end [expr {$origin + 2.3 + 0.39}]
    set origin [expr {$origin + $::cc_mux}]
    cc_multiplexer $origin 5 3 10 6 8
    dict set cc_logic_d 2 [list [expr {$origin + 1.49}] 8]
    set origin [expr {$origin + $::cc_mux}]

    # bit 3
    cc_multiplexer $origin 4 1 7 6 9
    set m3 [expr {$origin + 1.49}]
    set n0_end [expr {$origin + 2.3}]
    set origin [expr {$origin + $::cc_mux}]
    cc_multiplexer $origin 5 3 7 9 2
    dict set cc_logic_d 3 [list [expr {$origin + 1.49}] 2]
    set n1_end [expr {$origin + 2.3}]

    # local tracks
    cc_run metal2 1  0.99 $n0_end
    cc_run metal2 3  2.19 $n1_end
    cc_run metal2 10 3.39 [expr {4.8 + 1.1 - 0.39}]
    cc_run metal2 2  4.59 $n3_end
    cc_run metal2 9  $x23 $x23_end
    cc_run metal2 8  $y23 $y23_end
    cc_run metal2 10 $m2 [expr {$m2 + 2.62}]
    cc_run metal2 9  $m3 [expr {$m3 + 2.62}]
    finish coarse_counter_logic
    return $width
}

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

# The device cells are generated before any leaf cell is drawn.
proc cc_generate {sizes} {
    foreach size $sizes {
        mos {*}$size 0.13
    }
}

# Counter row: strap, clock buffer, four flip-flops, next-state logic. Copy
# row above it: strap, clock buffer, four flip-flops. g0 to g3 run on tracks
# 4 to 7 of the counter row to the right edge, c0 to c3 on the same tracks
# of the copy row. Each copy input rises on metal4 from its g track and
# runs on track 8 of the copy row to its flip-flop.
proc draw_coarse_counter {} {
    set sizes [list {sg13_lv_nmos 0.15} {sg13_lv_nmos 0.3} {sg13_lv_pmos 0.3} {sg13_lv_pmos 0.6}]
    lappend sizes [list sg13_lv_pmos $::cc_evaluate]
    foreach pair [list $::cc_output $::cc_hold $::cc_clock $::cc_buffer] {
        lappend sizes [list sg13_lv_nmos [lindex $pair 0]] [list sg13_lv_pmos [lindex $pair 1]]
    }
    cc_generate [lsort -unique $sizes]
    cc_draw_flop
    cc_draw_clock
    cc_draw_strap
    set logic [cc_draw_logic]

    begin coarse_counter
    set row $::cc_row
    set start 6.0
    set right [expr {$start + 4 * $::cc_flop + $logic}]
    foreach y [list 0 $row] {
        place_cell coarse_counter_strap 0 $y
        place_cell coarse_counter_clock 1.2 $y
        for {set bit 0} {$bit < 4} {incr bit} {
            place_cell coarse_counter_flop [expr {$start + $bit * $::cc_flop}] $y
        }
    }
    place_cell coarse_counter_logic [expr {$start + 4 * $::cc_flop}] 0

    # well past the copy row's last tap
    set end [expr {$start + 4 * $::cc_flop}]
    rect nwell $end [expr {$row + $::cc_well_bot}] [expr {$end + 0.5}] [expr {$row + $::cc_height}]

    # rail straps
    set top $::cc_vdd_rail
    foreach {x y1 y2} [list 0.30 0.15 [expr {$row + 0.15}] 0.90 $top [expr {$row + $top}]] {
        foreach y [list $y1 $y2] {
            rect via1   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
            rect via2   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }

    # phase inputs
    foreach y [list 0 $row] {
        rect metal2 0 [expr {$y + [cc_track 5] - 0.1}] 1.8 [expr {$y + [cc_track 5] + 0.1}]
    }

    for {set bit 0} {$bit < 4} {incr bit} {
        set flop [expr {$start + $bit * $::cc_flop}]
        set q [expr {$flop + 6.99}]
        set index [expr {4 + $bit}]

        # counter output to the right edge
        cc_via1 $q [cc_track $index]
        cc_run metal2 $index [expr {$q - 0.5}] [expr {$right - 0.145}]

        # copy input
        set rise [expr {$q - 0.5}]
        set low  [cc_track $index]
        set high [expr {$row + [cc_track 8]}]
        cc_viaup 2 $rise $low
        cc_viaup 3 $rise $low
        rect metal4 [expr {$rise - 0.1}] [expr {$low - 0.145}] [expr {$rise + 0.1}] [expr {$high + 0.145}]
        cc_viaup 3 $rise $high
        cc_viaup 2 $rise $high
        rect metal2 [expr {$flop + 0.6 - 0.145}] [expr {$high - 0.1}] [expr {$rise + 0.145}] [expr {$high + 0.1}]
        cc_via1 [expr {$flop + 0.6}] $high

        # copy output to the right edge
        set y [expr {$row + [cc_track $index]}]
        cc_via1 $q $y
        rect metal2 [expr {$q - 0.145}] [expr {$y - 0.1}] $right [expr {$y + 0.1}]

        # next state to the counter input
        lassign [dict get $::cc_logic_d $bit] x d_index
        set x [expr {$x + $start + 4 * $::cc_flop}]
        set y [cc_track $d_index]
        cc_viaup 2 $x $y
        rect metal3 [expr {$flop + 0.6 - 0.37}] [expr {$y - 0.1}] [expr {$x + 0.37}] [expr {$y + 0.1}]
        cc_gatevia [expr {$flop + 0.6}] $d_index
        cc_viaup 2 [expr {$flop + 0.6}] $y
    }

    # ports
    label_port vdd 1 metal1 0.1 $::cc_vdd_rail
    label_port vss 2 metal1 0.1 0.15
    label_port ph0 3 metal2 0.1 [cc_track 5]
    label_port ph5 4 metal2 0.1 [expr {$row + [cc_track 5]}]
    for {set bit 0} {$bit < 4} {incr bit} {
        label_port g$bit [expr {5 + $bit}] metal2 [expr {$right - 0.1}] [cc_track [expr {4 + $bit}]]
        label_port c$bit [expr {9 + $bit}] metal2 [expr {$right - 0.1}] [expr {$row + [cc_track [expr {4 + $bit}]]}]
    }
    finish coarse_counter
}

# ======================================================================
# Latch bank
# ======================================================================

# Leaf cells, bottom to top: substrate taps and the vss rail, the NMOS
# row, a channel of gate contacts, the PMOS row, well taps and the vdd
# rail. Device columns sit on a 1.2 um pitch, the PMOS over the NMOS.
array set latch {
    pitch          1.2
    sampler_width  7.2
    height         4.09
    nmos_y         1.1
    pmos_y         2.7
    ncontact_y     1.005
    ngate_y        1.375
    nvia_y         1.425
    channel_y      1.84
    join_y         2.0
    pvia_y         2.375
    pgate_y        2.425
    pcontact_y     2.795
    drain_offset   0.40
    source_offset  0.255
    root_slots     3
    root_fingers   2
    branch_fingers 3
    track_pitch    0.5
}

# Pads and cuts from metal LOW up to metal HIGH at x y. Magic cuts a via
# only where its area holds the cut and its border, so each via is painted
# over the whole 0.3 um pad. Inner pads are drawn 0.5 um tall to meet the
# minimum metal area on their own.
proc latch_hop {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set reach [expr {$level > $low && $level < $high ? 0.25 : 0.15}]
        rect metal$level [expr {$x - 0.15}] [expr {$y - $reach}] [expr {$x + 0.15}] [expr {$y + $reach}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Tap strips, rails and n-well across a leaf cell of the given width.
proc latch_rails {width} {
    global latch
    set top $latch(height)
    rect psd    0   0    $width 0.34
    rect psc    0.1 0.09 [expr {$width - 0.1}] 0.25
    rect metal1 0   0.04 $width 0.30
    rect nwell  -0.3 2.2 [expr {$width + 0.3}] [expr {$top + 0.3}]
    rect nsd    0   [expr {$top - 0.34}] $width $top
    rect nsc    0.1 [expr {$top - 0.25}] [expr {$width - 0.1}] [expr {$top - 0.09}]
    rect metal1 0   [expr {$top - 0.30}] $width [expr {$top - 0.04}]
}

# Source contacts to the rails: vdd above a PMOS, vss below an NMOS.
proc latch_to_vdd {x} {
    global latch
    set x [expr {$x - $latch(source_offset)}]
    paint_wire metal1 0.16 $x $latch(pcontact_y) $x [expr {$latch(height) - 0.30}]
}

proc latch_to_vss {x} {
    global latch
    set x [expr {$x - $latch(source_offset)}]
    paint_wire metal1 0.16 $x $latch(ncontact_y) $x 0.30
}

# One gate for a PMOS and the NMOS below it.
proc latch_gate_strip {x} {
    rect poly [expr {$x - 0.065}] 1.45 [expr {$x + 0.065}] 2.35
}

# Metal1 widened to the left over a gate contact that no wire reaches, for
# the minimum metal area.
proc latch_gate_pad {x y} {
    rect metal1 [expr {$x - 0.45}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# ----------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------

# Node x is kept on short metal1 in the channel, clear of the phase input
# and of the clock line, because its coupling to either moves the sample.
proc draw_latch_sampler {} {
    global latch
    begin latch_bank_sampler
    set width $latch(sampler_width)
    set drain $latch(drain_offset)
    set source $latch(source_offset)
    for {set column 1} {$column <= 6} {incr column} {
        set c$column [expr {0.6 + $latch(pitch) * ($column - 1)}]
    }
    latch_rails $width

    # devices
    set pmos_y $latch(pmos_y)
    set nmos_y $latch(nmos_y)
    place [mos sg13_lv_pmos 0.3 0.13]  $c1 $pmos_y
    place [mos sg13_lv_nmos 0.15 0.13] $c1 [expr {$nmos_y + 0.04}]
    place [mos sg13_lv_pmos 0.3 0.13]  $c2 $pmos_y
    place [mos sg13_lv_nmos 0.3 0.13]  $c2 $nmos_y
    place [mos sg13_lv_pmos 0.3 0.13]  $c3 $pmos_y
    place [mos sg13_lv_nmos 0.3 0.13]  $c3 $nmos_y
    place [mos sg13_lv_pmos 0.3 0.13]  $c4 $pmos_y
    place [mos sg13_lv_nmos 0.3 0.13]  $c4 $nmos_y
    place [mos sg13_lv_nmos 0.3 0.13]  $c5 $nmos_y
    place [mos sg13_lv_pmos 0.6 0.13]  $c6 [expr {$pmos_y + 0.15}]
    place [mos sg13_lv_nmos 0.3 0.13]  $c6 $nmos_y
    foreach column [list $c1 $c2 $c4 $c6] {
        latch_gate_strip $column
    }
    latch_gate_pad $c1 $latch(ngate_y)
    latch_gate_pad $c4 $latch(pgate_y)
    latch_gate_pad $c6 $latch(pgate_y)
    rect metal1 [expr {$c2 - 0.3}] [expr {$latch(ngate_y) - 0.08}] [expr {$c2 + 0.3}] [expr {$latch(ngate_y) + 0.08}]

    # rails
    foreach column [list $c1 $c3 $c4 $c6] {
        latch_to_vdd $column
    }
    foreach column [list $c1 $c2 $c4 $c6] {
        latch_to_vss $column
    }

    # series nodes a, b and c
    set pc $latch(pcontact_y)
    set nc $latch(ncontact_y)
    paint_wire metal1 0.16 [expr {$c1 + $source}] $pc [expr {$c2 - $source}] $pc
    paint_wire metal1 0.16 [expr {$c2 + $source}] $nc [expr {$c3 - $source}] $nc
    paint_wire metal1 0.16 [expr {$c4 + $source}] $nc [expr {$c5 - $source}] $nc

    # node x
    set channel $latch(channel_y)
    set ngate $latch(ngate_y)
    paint_wire metal1 0.16 [expr {$c1 + $drain}] $nc [expr {$c1 + $drain}] $channel $c3 $channel $c3 $ngate
    paint_wire metal1 0.16 [expr {$c2 + $drain}] $pc [expr {$c2 + $drain}] $channel

    # node y
    paint_wire metal1 0.16 [expr {$c3 + $drain}] $pc [expr {$c3 + $drain}] $nc
    paint_wire metal1 0.16 [expr {$c3 + $drain}] $ngate $c4 $ngate

    # node qb
    paint_wire metal1 0.16 [expr {$c4 + $drain}] $pc [expr {$c4 + $drain}] $channel \
        [expr {$c5 + $drain}] $channel [expr {$c5 + $drain}] $nc
    paint_wire metal1 0.16 [expr {$c5 + $drain}] $ngate $c6 $ngate

    # output q, down on metal2
    set q_x [expr {$c6 + $drain}]
    paint_wire metal1 0.16 $q_x $pc $q_x $nc
    latch_hop $q_x $latch(join_y) 1 2
    paint_wire metal2 0.2 $q_x $latch(join_y) $q_x 0.1

    # input d, up on metal2
    set d_x [expr {$c1 - 0.1}]
    latch_hop $d_x $latch(pvia_y) 1 2
    paint_wire metal2 0.2 $d_x $latch(pvia_y) $d_x [expr {$latch(height) - 0.1}]

    # clock line on metal3
    latch_hop [expr {$c2 - 0.1}] $latch(pvia_y) 1 3
    latch_hop [expr {$c3 - 0.1}] $latch(pvia_y) 1 3
    latch_hop [expr {$c5 - 0.1}] $latch(nvia_y) 1 2
    paint_wire metal2 0.2 [expr {$c5 - 0.1}] $latch(nvia_y) [expr {$c5 - 0.1}] $latch(pvia_y)
    latch_hop [expr {$c5 - 0.1}] $latch(pvia_y) 2 3
    paint_wire metal3 0.3 0 $latch(pvia_y) $width $latch(pvia_y)

    finish latch_bank_sampler
}

# ----------------------------------------------------------------------
# Clock drivers
# ----------------------------------------------------------------------

# Width of the driver cell: root slots, a via column, branch fingers.
proc latch_driver_width {} {
    global latch
    set gap [expr {0.6 + $latch(pitch) * ($latch(root_slots) - 1) + 1.0}]
    return [expr {$gap + 0.8 + $latch(pitch) * ($latch(branch_fingers) - 1) + 0.6}]
}

# An inverter of parallel fingers (PMOS 0.6 um over NMOS 0.3 um), gates
# joined by a poly bar, outputs joined on metal2 at the join height.
proc latch_inverter {first fingers} {
    global latch
    set drain $latch(drain_offset)
    set last [expr {$first + $latch(pitch) * ($fingers - 1)}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$first + $latch(pitch) * $finger}]
        place [mos sg13_lv_pmos 0.6 0.13] $x [expr {$latch(pmos_y) + 0.15}]
        place [mos sg13_lv_nmos 0.3 0.13] $x $latch(nmos_y)
        latch_gate_strip $x
        latch_gate_pad $x $latch(pgate_y)
        latch_gate_pad $x $latch(ngate_y)
        latch_to_vdd $x
        latch_to_vss $x
        paint_wire metal1 0.16 [expr {$x + $drain}] $latch(pcontact_y) [expr {$x + $drain}] $latch(ncontact_y)
        latch_hop [expr {$x + $drain}] $latch(join_y) 1 2
    }
    if {$fingers > 1} {
        rect  poly [expr {$first - 0.065}] [expr {$latch(channel_y) - 0.1}] \
                   [expr {$last + 0.065}]  [expr {$latch(channel_y) + 0.1}]
        paint_wire metal2 0.2 [expr {$first + $drain}] $latch(join_y) [expr {$last + $drain}] $latch(join_y)
    }
}

# Branch driver at the centre of a row, and the root where asked. The
# ckr column carries metal1 to metal4 for the vertical ckr wire.
proc draw_latch_driver {name with_root} {
    global latch
    begin $name
    set width [latch_driver_width]
    set drain $latch(drain_offset)
    set gap [expr {0.6 + $latch(pitch) * ($latch(root_slots) - 1) + 1.0}]
    set branch [expr {$gap + 0.8}]
    latch_rails $width

    # branch inverter: ckr in, ck out to the row's clock line
    latch_inverter $branch $latch(branch_fingers)
    latch_hop $gap 1.2 1 4
    paint_wire metal1 0.16 $gap 1.2 $gap $latch(ngate_y) $branch $latch(ngate_y)
    paint_wire metal2 0.3 [expr {$branch + $drain}] $latch(join_y) [expr {$branch + $drain}] $latch(pvia_y)
    latch_hop [expr {$branch + $drain}] $latch(pvia_y) 2 3
    paint_wire metal3 0.3 0 $latch(pvia_y) $width $latch(pvia_y)

    # root inverter: clk in from below, ckr out to the ckr column
    if {$with_root} {
        set root 0.6
        set last [expr {$root + $latch(pitch) * ($latch(root_fingers) - 1)}]
        latch_inverter $root $latch(root_fingers)
        paint_wire metal2 0.2 [expr {$last + $drain}] $latch(join_y) $gap $latch(join_y) $gap 1.2
        latch_hop [expr {$root - 0.1}] $latch(nvia_y) 1 2
        paint_wire metal2 0.2 [expr {$root - 0.1}] $latch(nvia_y) [expr {$root - 0.1}] 0.1
    }

    finish $name
}

# ----------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------

# Sampler of each row position, left to right. Complementary phases sit in
# different rows, so they never share a lane or a neighbour.
set latch_rows {
    {0 1 2 3 4 10}
    {5 6 7 8 9 11}
    {12 13 14 15 16 17}
}

proc latch_input {index} {
    if {$index < 10} {
        return ph$index
    } elseif {$index < 14} {
        return g[expr {$index - 10}]
    }
    return c[expr {$index - 14}]
}

# Rows of six samplers with the driver cell between the third and the
# fourth. Below each row a lane of output tracks (q, and clk under the
# middle row), above it a lane of input tracks with a vdd shield on each
# side of every track. Every input track runs the full width and every
# drop the full lane, so the input wires match in length, crossings and
# load, and no input couples to another.
proc draw_latch_bank {} {
    global latch latch_rows

    # device cells first
    foreach {model width} {sg13_lv_nmos 0.15 sg13_lv_nmos 0.3 sg13_lv_pmos 0.3 sg13_lv_pmos 0.6} {
        mos $model $width 0.13
    }

    draw_latch_sampler
    draw_latch_driver latch_bank_driver 0
    draw_latch_driver latch_bank_driver_root 1
    begin latch_bank

    set width  $latch(sampler_width)
    set height $latch(height)
    set driver [latch_driver_width]
    set pitch  $latch(track_pitch)
    set left   1.8
    set right  [expr {$left + 6 * $width + $driver + 1.0}]
    set row_pitch [expr {$height + 10.7}]
    set gap [expr {0.6 + $latch(pitch) * ($latch(root_slots) - 1) + 1.0}]
    set vdd_x 0.5
    set vss_x 1.2
    set bottom 0.0
    set top [expr {4.1 + 2 * $row_pitch + $height + 6.9}]

    # supply straps
    paint_wire metal2 0.4 $vdd_x $bottom $vdd_x $top
    paint_wire metal2 0.4 $vss_x $bottom $vss_x $top

    set index_of_port 0
    foreach row {0 1 2} {
        set y [expr {4.1 + $row * $row_pitch}]
        set driver_x [expr {$left + 3 * $width}]

        # cells
        for {set position 0} {$position < 6} {incr position} {
            set x [expr {$left + $position * $width + ($position >= 3 ? $driver : 0)}]
            place_cell latch_bank_sampler $x $y
            set sampler_x($row,$position) $x
        }
        place_cell [expr {$row == 1 ? "latch_bank_driver_root" : "latch_bank_driver"}] $driver_x $y

        # rails to the straps
        rect metal1 0.3 [expr {$y + 0.04}] $left [expr {$y + 0.30}]
        rect metal1 0.3 [expr {$y + $height - 0.30}] $left [expr {$y + $height - 0.04}]
        latch_hop $vss_x [expr {$y + 0.17}] 1 2
        latch_hop $vdd_x [expr {$y + $height - 0.17}] 1 2

        # input lane
        set lane [expr {$y + $height}]
        for {set shield 0} {$shield < 7} {incr shield} {
            set shield_y [expr {$lane + 0.6 + 2 * $pitch * $shield}]
            paint_wire metal3 0.2 0 $shield_y $right $shield_y
            latch_hop $vdd_x $shield_y 2 3
        }
        for {set position 0} {$position < 6} {incr position} {
            set index [lindex $latch_rows $row $position]
            set track_y [expr {$lane + 1.1 + 2 * $pitch * $position}]
            set drop_x [expr {$sampler_x($row,$position) + 0.5}]
            paint_wire metal3 0.2 0 $track_y $right $track_y
            paint_wire metal2 0.2 $drop_x [expr {$lane - 0.1}] $drop_x [expr {$lane + 1.1 + 2 * $pitch * 5}]
            latch_hop $drop_x $track_y 2 3
            set input_y([latch_input $index]) $track_y
        }

        # output lane
        for {set position 0} {$position < 6} {incr position} {
            set index [lindex $latch_rows $row $position]
            set track_y [expr {$y - 0.6 - $pitch * $position}]
            set drop_x [expr {$sampler_x($row,$position) + 7.0}]
            paint_wire metal2 0.2 $drop_x [expr {$y + 0.1}] $drop_x $track_y
            latch_hop $drop_x $track_y 2 3
            paint_wire metal3 0.2 $drop_x $track_y $right $track_y
            set output_y(q$index) $track_y
        }

        # clk under the middle row to the root
        if {$row == 1} {
            set clk_x [expr {$driver_x + 0.5}]
            set clk_y [expr {$y - 0.6 - $pitch * 6}]
            paint_wire metal2 0.2 $clk_x [expr {$y + 0.1}] $clk_x $clk_y
            latch_hop $clk_x $clk_y 2 3
            paint_wire metal3 0.2 0 $clk_y $clk_x $clk_y
        }
    }

    # ckr from the root to the three branch drivers
    set ckr_x [expr {$left + 3 * $width + $gap}]
    paint_wire metal4 0.3 $ckr_x [expr {4.1 + 1.2}] $ckr_x [expr {4.1 + 2 * $row_pitch + 1.2}]

    # ports
    set index 0
    label_port vdd [incr index] metal2 $vdd_x [expr {$top - 0.2}]
    label_port vss [incr index] metal2 $vss_x [expr {$top - 0.2}]
    label_port clk [incr index] metal3 0.2 $clk_y
    foreach name {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3} {
        label_port $name [incr index] metal3 0.2 $input_y($name)
    }
    for {set bit 0} {$bit < 18} {incr bit} {
        label_port q$bit [incr index] metal3 [expr {$right - 0.2}] $output_y(q$bit)
    }

    finish latch_bank
}

# ======================================================================
# Blocks
# ======================================================================

# Magic leaves with status 0 after a script error, so the error is caught
# here and turned into a failing exit.
if {[catch {
    foreach block $blocks {
        draw_$block
        load $block
        gds write $block.gds
    }
} message]} {
    puts stderr "core_layout: $message"
    exit 1
}
quit -noprompt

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
# Magic cell with its origin at the lower left corner of its frame.
set grid 0.005

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of a given width along a path of points, one rectangle a leg.
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via from metal1 up to metal N (2 to 5), centred at x y, with landing pads.
proc via {x y top} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    for {set level 1} {$level < $top} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via$level [expr {$x - 0.095}] [expr {$y - 0.095}] [expr {$x + 0.095}] [expr {$y + 0.095}]
    }
    rect [lindex $layers [expr {$top - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

# Places a drawn leaf cell with its origin at x y.
proc instance {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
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
proc port {name index layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

proc finish {name} {
    select top cell
    puts "$name: [box width] x [box height] um"
    save $name
}

# ======================================================================
# Ring
# ======================================================================

proc draw_ring {} {
    error "ring: not drawn"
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
# painted 0.2 um square (the shared via proc paints 0.19 um and gets none).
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

# Magic's own port command, which the shared port proc shadows, with a
# patch of metal under the label in the top cell.
proc cc_port {name index layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name FreeSans 0.1 0 0 0 c $layer
    magic::port make $index
}

# The kit's generator calls Magic's own port, instance, snap and wire, which
# the shared procs of the same names shadow; a generator stopped by them
# leaves a device with one contact and Magic in internal units. The devices
# are therefore generated first, with Magic's commands restored meanwhile.
proc cc_generate {sizes} {
    set shadowed {port instance snap wire}
    foreach name $shadowed {
        rename ::$name ::cc_shared_$name
        interp alias {} ::$name {} ::magic::$name
    }
    set failed [catch {
        foreach size $sizes {
            mos {*}$size 0.13
        }
    } message]
    foreach name $shadowed {
        rename ::$name {}
        rename ::cc_shared_$name ::$name
    }
    if {$failed} {
        error $message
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
        instance coarse_counter_strap 0 $y
        instance coarse_counter_clock 1.2 $y
        for {set bit 0} {$bit < 4} {incr bit} {
            instance coarse_counter_flop [expr {$start + $bit * $::cc_flop}] $y
        }
    }
    instance coarse_counter_logic [expr {$start + 4 * $::cc_flop}] 0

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
    cc_port vdd 1 metal1 0.1 $::cc_vdd_rail
    cc_port vss 2 metal1 0.1 0.15
    cc_port ph0 3 metal2 0.1 [cc_track 5]
    cc_port ph5 4 metal2 0.1 [expr {$row + [cc_track 5]}]
    for {set bit 0} {$bit < 4} {incr bit} {
        cc_port g$bit [expr {5 + $bit}] metal2 [expr {$right - 0.1}] [cc_track [expr {4 + $bit}]]
        cc_port c$bit [expr {9 + $bit}] metal2 [expr {$right - 0.1}] [expr {$row + [cc_track [expr {4 + $bit}]]}]
    }
    finish coarse_counter
}

# ======================================================================
# Latch bank
# ======================================================================

proc draw_latch_bank {} {
    error "latch_bank: not drawn"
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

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

proc draw_coarse_counter {} {
    error "coarse_counter: not drawn"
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
    wire metal1 0.16 $x $latch(pcontact_y) $x [expr {$latch(height) - 0.30}]
}

proc latch_to_vss {x} {
    global latch
    set x [expr {$x - $latch(source_offset)}]
    wire metal1 0.16 $x $latch(ncontact_y) $x 0.30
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

# Port label as the shared port proc gives it. That proc is named like
# Magic's own port command and calls itself, so the label is made here
# through magic::port.
proc latch_port {name index layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name FreeSans 0.1 0 0 0 c $layer
    magic::port make $index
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
    wire metal1 0.16 [expr {$c1 + $source}] $pc [expr {$c2 - $source}] $pc
    wire metal1 0.16 [expr {$c2 + $source}] $nc [expr {$c3 - $source}] $nc
    wire metal1 0.16 [expr {$c4 + $source}] $nc [expr {$c5 - $source}] $nc

    # node x
    set channel $latch(channel_y)
    set ngate $latch(ngate_y)
    wire metal1 0.16 [expr {$c1 + $drain}] $nc [expr {$c1 + $drain}] $channel $c3 $channel $c3 $ngate
    wire metal1 0.16 [expr {$c2 + $drain}] $pc [expr {$c2 + $drain}] $channel

    # node y
    wire metal1 0.16 [expr {$c3 + $drain}] $pc [expr {$c3 + $drain}] $nc
    wire metal1 0.16 [expr {$c3 + $drain}] $ngate $c4 $ngate

    # node qb
    wire metal1 0.16 [expr {$c4 + $drain}] $pc [expr {$c4 + $drain}] $channel \
        [expr {$c5 + $drain}] $channel [expr {$c5 + $drain}] $nc
    wire metal1 0.16 [expr {$c5 + $drain}] $ngate $c6 $ngate

    # output q, down on metal2
    set q_x [expr {$c6 + $drain}]
    wire metal1 0.16 $q_x $pc $q_x $nc
    latch_hop $q_x $latch(join_y) 1 2
    wire metal2 0.2 $q_x $latch(join_y) $q_x 0.1

    # input d, up on metal2
    set d_x [expr {$c1 - 0.1}]
    latch_hop $d_x $latch(pvia_y) 1 2
    wire metal2 0.2 $d_x $latch(pvia_y) $d_x [expr {$latch(height) - 0.1}]

    # clock line on metal3
    latch_hop [expr {$c2 - 0.1}] $latch(pvia_y) 1 3
    latch_hop [expr {$c3 - 0.1}] $latch(pvia_y) 1 3
    latch_hop [expr {$c5 - 0.1}] $latch(nvia_y) 1 2
    wire metal2 0.2 [expr {$c5 - 0.1}] $latch(nvia_y) [expr {$c5 - 0.1}] $latch(pvia_y)
    latch_hop [expr {$c5 - 0.1}] $latch(pvia_y) 2 3
    wire metal3 0.3 0 $latch(pvia_y) $width $latch(pvia_y)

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
        wire metal1 0.16 [expr {$x + $drain}] $latch(pcontact_y) [expr {$x + $drain}] $latch(ncontact_y)
        latch_hop [expr {$x + $drain}] $latch(join_y) 1 2
    }
    if {$fingers > 1} {
        rect  poly [expr {$first - 0.065}] [expr {$latch(channel_y) - 0.1}] \
                   [expr {$last + 0.065}]  [expr {$latch(channel_y) + 0.1}]
        wire metal2 0.2 [expr {$first + $drain}] $latch(join_y) [expr {$last + $drain}] $latch(join_y)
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
    wire metal1 0.16 $gap 1.2 $gap $latch(ngate_y) $branch $latch(ngate_y)
    wire metal2 0.3 [expr {$branch + $drain}] $latch(join_y) [expr {$branch + $drain}] $latch(pvia_y)
    latch_hop [expr {$branch + $drain}] $latch(pvia_y) 2 3
    wire metal3 0.3 0 $latch(pvia_y) $width $latch(pvia_y)

    # root inverter: clk in from below, ckr out to the ckr column
    if {$with_root} {
        set root 0.6
        set last [expr {$root + $latch(pitch) * ($latch(root_fingers) - 1)}]
        latch_inverter $root $latch(root_fingers)
        wire metal2 0.2 [expr {$last + $drain}] $latch(join_y) $gap $latch(join_y) $gap 1.2
        latch_hop [expr {$root - 0.1}] $latch(nvia_y) 1 2
        wire metal2 0.2 [expr {$root - 0.1}] $latch(nvia_y) [expr {$root - 0.1}] 0.1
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

    # The kit's generator labels its terminals with Magic's port command,
    # which the shared port proc hides. Without it the generator stops
    # after the first contact and leaves Magic's units at internal, so the
    # device cells are made first with Magic's command put back.
    rename port latch_shared_port
    interp alias {} port {} magic::port
    foreach {model width} {sg13_lv_nmos 0.15 sg13_lv_nmos 0.3 sg13_lv_pmos 0.3 sg13_lv_pmos 0.6} {
        mos $model $width 0.13
    }
    interp alias {} port {}
    rename latch_shared_port port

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
    wire metal2 0.4 $vdd_x $bottom $vdd_x $top
    wire metal2 0.4 $vss_x $bottom $vss_x $top

    set index_of_port 0
    foreach row {0 1 2} {
        set y [expr {4.1 + $row * $row_pitch}]
        set driver_x [expr {$left + 3 * $width}]

        # cells
        for {set position 0} {$position < 6} {incr position} {
            set x [expr {$left + $position * $width + ($position >= 3 ? $driver : 0)}]
            instance latch_bank_sampler $x $y
            set sampler_x($row,$position) $x
        }
        instance [expr {$row == 1 ? "latch_bank_driver_root" : "latch_bank_driver"}] $driver_x $y

        # rails to the straps
        rect metal1 0.3 [expr {$y + 0.04}] $left [expr {$y + 0.30}]
        rect metal1 0.3 [expr {$y + $height - 0.30}] $left [expr {$y + $height - 0.04}]
        latch_hop $vss_x [expr {$y + 0.17}] 1 2
        latch_hop $vdd_x [expr {$y + $height - 0.17}] 1 2

        # input lane
        set lane [expr {$y + $height}]
        for {set shield 0} {$shield < 7} {incr shield} {
            set shield_y [expr {$lane + 0.6 + 2 * $pitch * $shield}]
            wire metal3 0.2 0 $shield_y $right $shield_y
            latch_hop $vdd_x $shield_y 2 3
        }
        for {set position 0} {$position < 6} {incr position} {
            set index [lindex $latch_rows $row $position]
            set track_y [expr {$lane + 1.1 + 2 * $pitch * $position}]
            set drop_x [expr {$sampler_x($row,$position) + 0.5}]
            wire metal3 0.2 0 $track_y $right $track_y
            wire metal2 0.2 $drop_x [expr {$lane - 0.1}] $drop_x [expr {$lane + 1.1 + 2 * $pitch * 5}]
            latch_hop $drop_x $track_y 2 3
            set input_y([latch_input $index]) $track_y
        }

        # output lane
        for {set position 0} {$position < 6} {incr position} {
            set index [lindex $latch_rows $row $position]
            set track_y [expr {$y - 0.6 - $pitch * $position}]
            set drop_x [expr {$sampler_x($row,$position) + 7.0}]
            wire metal2 0.2 $drop_x [expr {$y + 0.1}] $drop_x $track_y
            latch_hop $drop_x $track_y 2 3
            wire metal3 0.2 $drop_x $track_y $right $track_y
            set output_y(q$index) $track_y
        }

        # clk under the middle row to the root
        if {$row == 1} {
            set clk_x [expr {$driver_x + 0.5}]
            set clk_y [expr {$y - 0.6 - $pitch * 6}]
            wire metal2 0.2 $clk_x [expr {$y + 0.1}] $clk_x $clk_y
            latch_hop $clk_x $clk_y 2 3
            wire metal3 0.2 0 $clk_y $clk_x $clk_y
        }
    }

    # ckr from the root to the three branch drivers
    set ckr_x [expr {$left + 3 * $width + $gap}]
    wire metal4 0.3 $ckr_x [expr {4.1 + 1.2}] $ckr_x [expr {4.1 + 2 * $row_pitch + 1.2}]

    # ports
    set index 0
    latch_port vdd [incr index] metal2 $vdd_x [expr {$top - 0.2}]
    latch_port vss [incr index] metal2 $vss_x [expr {$top - 0.2}]
    latch_port clk [incr index] metal3 0.2 $clk_y
    foreach name {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3} {
        latch_port $name [incr index] metal3 0.2 $input_y($name)
    }
    for {set bit 0} {$bit < 18} {incr bit} {
        latch_port q$bit [incr index] metal3 [expr {$right - 0.2}] $output_y(q$bit)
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

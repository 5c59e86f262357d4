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

# ----------------------------------------------------------------------
# core_layout.tcl    ring, coarse counter and latch bank for Magic
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $MAGICRC scripts/core_layout.tcl
#   CORE_CELLS  cells to draw (default: ring coarse_counter latch_bank)
#   CORE_OUT    folder for the .mag and .gds files (default: build/core)
#
# The devices, sizes and nets are read from each block's schematic, so the
# drawn block follows it and LVS checks the wiring alone.

set root [file dirname [file dirname [file normalize [info script]]]]
set cells {ring coarse_counter latch_bank}
if {[info exists env(CORE_CELLS)] && $env(CORE_CELLS) ne ""} {
    set cells $env(CORE_CELLS)
}
set out [file join $root build core]
if {[info exists env(CORE_OUT)] && $env(CORE_OUT) ne ""} {
    set out [file normalize $env(CORE_OUT)]
}
file mkdir $out
cd $out

# ======================================================================
# Rules
# ======================================================================

# Metal2 tracks are at the minimum width and 0.28 um apart, so that the
# wires coming down and up one column to neighbouring tracks clear M1.b.
set track_pitch   0.48
set track_width   0.20
set column_width  1.00
set grid          0.005

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# ======================================================================
# Schematic
# ======================================================================

# Reads every .subckt of a file into a dictionary of ports and lines.
proc read_subckts {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            dict set subckts $name ports [lrange $words 2 end]
            dict set subckts $name lines {}
        } elseif {$head eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with subckts $name {lappend lines $words}
        }
    }
    return $subckts
}

# Flattens one subcircuit into devices {name model w l drain gate source}.
# Inner nets take the path of their instance, as extraction names them.
proc flatten {subckts name prefix netmap} {
    set devices {}
    foreach words [dict get $subckts $name lines] {
        set element [lindex $words 0]
        set kind [string tolower [string index $element 0]]
        if {$kind ne "x"} {
            continue
        }
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets {
            if {[dict exists $netmap $net]} {
                lappend mapped [dict get $netmap $net]
            } else {
                lappend mapped "${prefix}${net}"
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $mapped {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model "${prefix}${element}_" $inner]
        } else {
            set width  [string map {u ""} [dict get $params w]]
            set length [string map {u ""} [dict get $params l]]
            lappend devices [list ${prefix}${element} $model $width $length \
                                 [lindex $mapped 0] [lindex $mapped 1] [lindex $mapped 2]]
        }
    }
    return $devices
}

# A dummy copy of some devices, every terminal on its own rail.
proc dummies {devices prefix} {
    set copies {}
    foreach device $devices {
        lassign $device name model width length
        set rail [expr {[string match *pmos $model] ? "vdd" : "vss"}]
        lappend copies [list ${prefix}[lindex [split $name _] end] $model $width $length $rail $rail $rail]
    }
    return $copies
}

# Devices of one instance of a block's schematic.
proc instance {block element} {
    set subckts $::subckts
    set ports [dict get $subckts $block ports]
    set netmap [dict create]
    foreach port $ports {
        dict set netmap $port $port
    }
    set devices {}
    foreach device [flatten $subckts $block "" $netmap] {
        set name [lindex $device 0]
        if {$name eq $element || [string match "${element}_*" $name]} {
            lappend devices $device
        }
    }
    if {$devices eq ""} {
        error "no device of $element in $block"
    }
    return $devices
}

# ======================================================================
# Devices from the kit's generators
# ======================================================================

# Generates a device cell once per size and reads back the height of its
# diffusion, its two contacts and its gate contact from the saved cell. Gate
# contacts face the channel: below a PMOS, above an NMOS.
proc device_cell {model width length} {
    global shapes
    set key "$model $width $length"
    if {[info exists shapes($key)]} {
        return $shapes($key)
    }
    set pmos [string equal $model sg13_lv_pmos]
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length nf 1 m 1 \
                  guard 0 topc [expr {!$pmos}] botc $pmos full_metal 1 \
                  viagate 0 viasrc 0 viadrn 0 doports 1]
    set current [cellname list self]
    load $cell
    save $cell
    load $current
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle

    # internal units of 5 nm
    set layer ""
    set rects {}
    set labels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                               [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }

    set low 1e9
    set high -1e9
    foreach item $rects {
        lassign $item layer x1 y1 x2 y2
        if {[regexp {diff} $layer]} {
            set low  [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
    }
    set shape [dict create cell $cell low $low high $high]
    foreach terminal {D S G} {
        lassign [dict get $labels $terminal] x y
        foreach item $rects {
            lassign $item layer x1 y1 x2 y2
            if {[regexp {diffc|polycont} $layer] && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                dict set shape $terminal [list $x1 $y1 $x2 $y2]
            }
        }
    }
    set shapes($key) $shape
    return $shape
}

# ======================================================================
# Block
# ======================================================================

# Every wire of a device leaves on metal1 towards the channel, one metal2
# track a net. Source and drain step outwards past the gate pad first, so a
# device needs 1.26 um at the minimum length. The n-th PMOS and the n-th
# NMOS of a group share a column, turned so that a net they share leaves
# both on one side. Where a PMOS wire and an NMOS wire of two nets come
# down and up one column, the NMOS net takes the lower track, and a pair
# whose order would close a cycle takes two columns.
set pad_clearance  0.29
set stub_pitch     0.42
set row_gap        0.60
set strip_gap      0.60
set strip_height   0.34

proc terminal {net side x kind from} {
    global terminals
    dict lappend terminals $net [list $side $x $kind $from]
}

# Labels each port on its track at the edge it reaches, in the schematic's
# order.
proc label_ports {ports left_ports spans track_y layer} {
    set index 0
    foreach port $ports {
        incr index
        set y [dict get $track_y $port]
        lassign [dict get $spans $port] low high
        set x [expr {$port in $left_ports ? $low + 0.2 : $high - 0.2}]
        box [snap $x] [snap $y] [snap $x] [snap $y]
        label $port FreeSans 0.1 0 0 0 c $layer
        port make $index
    }
}

# A device as placed: its row, cell, gate contact, the offsets of its two
# wires from the gate, and its drain, gate and source.
proc device_entry {device} {
    global pad_clearance
    lassign $device element model width length drain gate source
    set shape [device_cell $model $width $length]
    lassign [dict get $shape G] x1 y1 x2 y2
    set gate_x [expr {($x1 + $x2) / 2.0}]
    set gate_y [expr {($y1 + $y2) / 2.0}]
    set pad [expr {($x2 - $x1) / 2.0 + 0.05}]
    set stubs {}
    foreach terminal {D S} {
        lassign [dict get $shape $terminal] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0 - $gate_x}]
        set offset [expr {max(abs($centre), $pad + $pad_clearance)}]
        lappend stubs [expr {$centre < 0 ? -$offset : $offset}]
    }
    set side [expr {[string equal $model sg13_lv_pmos] ? "upper" : "lower"}]
    return [list $side $shape $gate_x $gate_y $stubs $drain $gate $source]
}

# Pairs {lower upper} of nets whose wires meet in a column of two devices.
proc column_edges {upper lower} {
    global stub_pitch
    set edges {}
    foreach entry [list $upper $lower] {
        lassign $entry side shape gate_x gate_y stubs drain gate source
        set wires($side) [list [list [lindex $stubs 0] $drain] [list 0 $gate] [list [lindex $stubs 1] $source]]
    }
    foreach top $wires(upper) {
        foreach bottom $wires(lower) {
            if {abs([lindex $top 0] - [lindex $bottom 0]) < $stub_pitch - 0.01 && [lindex $top 1] ne [lindex $bottom 1]} {
                lappend edges [list [lindex $bottom 1] [lindex $top 1]]
            }
        }
    }
    return $edges
}

# Whether new {lower upper} pairs close a cycle in the nets above others.
proc closes_cycle {above edges} {
    foreach edge $edges {
        lassign $edge lower upper
        dict lappend above $lower $upper
    }
    foreach edge $edges {
        set start [lindex $edge 1]
        set stack [list $start]
        set seen [dict create]
        while {[llength $stack]} {
            set net [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[dict exists $above $net]} {
                foreach next [dict get $above $net] {
                    if {$next eq [lindex $edge 0]} {
                        return 1
                    }
                    if {![dict exists $seen $next]} {
                        dict set seen $next 1
                        lappend stack $next
                    }
                }
            }
        }
    }
    return 0
}

# groups: lists of devices drawn as columns from one start; ports: in the
# schematic's order; left_ports: ports reached from the left edge;
# matched: groups of nets whose tracks are drawn to one length; exposed:
# nets that the level above reaches through a via stack, in a cell drawn
# as part of a block; frame: least track count and row reaches, so that
# the cells of one block share their rows, strips and well.
proc draw_block {name groups ports left_ports matched {exposed {}} {frame {}}} {
    global terminals track_pitch track_width column_width
    global pad_clearance stub_pitch row_gap strip_gap strip_height
    set terminals [dict create]
    load $name
    box -10000 -10000 10000 10000
    select area
    delete
    select clear

    # columns, a PMOS and an NMOS together unless their wires would close
    # a cycle of nets that must lie below each other
    set cursor [expr {2 * $column_width}]
    set placed {}
    set reach(upper) 0
    set reach(lower) 0
    set count 0
    set above [dict create]
    foreach group $groups {
        set rows(upper) {}
        set rows(lower) {}
        foreach device $group {
            incr count
            set entry [device_entry $device]
            lappend rows([lindex $entry 0]) $entry
        }
        while {[llength $rows(upper)] + [llength $rows(lower)] > 0} {
            set pair {}
            if {[llength $rows(upper)] && [llength $rows(lower)]} {
                set upper [lindex $rows(upper) 0]
                set lower [lindex $rows(lower) 0]
                lassign $upper - - - - - upper_drain - upper_source
                lassign $lower side shape gate_x gate_y stubs drain gate source
                set flipped [list $side $shape $gate_x $gate_y $stubs $source $gate $drain]
                set tries [list $lower $flipped]
                if {$drain eq $upper_source || $source eq $upper_drain} {
                    set tries [list $flipped $lower]
                }
                foreach try $tries {
                    set edges [column_edges $upper $try]
                    if {![closes_cycle $above $edges]} {
                        foreach edge $edges {
                            dict lappend above [lindex $edge 0] [lindex $edge 1]
                        }
                        set pair [list $upper $try]
                        set rows(upper) [lrange $rows(upper) 1 end]
                        set rows(lower) [lrange $rows(lower) 1 end]
                        break
                    }
                }
            }
            if {$pair eq ""} {
                set side [expr {[llength $rows(upper)] ? "upper" : "lower"}]
                set pair [list [lindex $rows($side) 0]]
                set rows($side) [lrange $rows($side) 1 end]
            }
            set half 0
            foreach entry $pair {
                foreach stub [lindex $entry 4] {
                    set half [expr {max($half, abs($stub) + $stub_pitch / 2)}]
                }
            }
            set centre [expr {$cursor + $half}]
            foreach entry $pair {
                lassign $entry side shape gate_x gate_y stubs drain gate source
                lappend placed [list $shape $side $centre $gate_x $gate_y $stubs $drain $gate $source]
                set diff [expr {$side eq "upper" ? [dict get $shape high] - $gate_y : $gate_y - [dict get $shape low]}]
                set reach($side) [expr {max($reach($side), $diff)}]
            }
            set cursor [expr {$centre + $half}]
        }
    }
    set width [expr {$cursor + 2 * $column_width}]
    foreach side {upper lower} {
        if {[dict exists $frame reach_$side]} {
            set reach($side) [expr {max($reach($side), [dict get $frame reach_$side])}]
        }
    }

    # terminals: x of the wire, and where it leaves the device relative to
    # the gate contact's centre
    foreach item $placed {
        lassign $item shape side centre gate_x gate_y stubs drain gate source
        foreach terminal {D S} net [list $drain $source] stub $stubs {
            lassign [dict get $shape $terminal] x1 y1 x2 y2
            set contact_x [expr {$centre + ($x1 + $x2) / 2.0 - $gate_x}]
            terminal $net $side [expr {$centre + $stub}] contact \
                [list $contact_x [expr {$y1 - $gate_y}] [expr {$y2 - $gate_y}]]
        }
        terminal $gate $side $centre gate {}
    }
    set tap_columns [list [expr {0.5 * $column_width}] [expr {$width - 1.5 * $column_width}]]
    foreach x $tap_columns {
        terminal vss lower $x tap {}
        terminal vdd upper [expr {$x + $column_width}] tap {}
    }

    # spans
    set spans [dict create]
    dict for {net list} $terminals {
        set xs [lmap item $list {lindex $item 1}]
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                                  [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    }

    # landing points of the exposed nets, apart from each other
    set points [dict create]
    foreach net $exposed {
        lassign [dict get $spans $net] low high
        set middle [expr {($low + $high) / 2}]
        set chosen ""
        for {set step 0} {$step < 4000 && $chosen eq ""} {incr step} {
            foreach x [list [expr {$middle + $step * 0.05}] [expr {$middle - $step * 0.05}]] {
                if {$x < 0.5 || $x > $width - 0.5} {
                    continue
                }
                set free 1
                dict for {other where} $points {
                    if {abs($where - $x) < 0.6} {
                        set free 0
                    }
                }
                if {$free} {
                    set chosen [snap $x]
                    break
                }
            }
        }
        if {$chosen eq ""} {
            error "$name: no room to reach $net"
        }
        dict set points $net $chosen
        dict set spans $net [list [expr {min($low, $chosen - 0.3)}] [expr {max($high, $chosen + 0.3)}]]
    }

    # ports to their edge, matched nets to one length
    foreach net $ports {
        if {$net in {vdd vss}} {
            continue
        }
        lassign [dict get $spans $net] low high
        if {$net in $left_ports} {
            set low 0
        } else {
            set high $width
        }
        dict set spans $net [list $low $high]
    }
    foreach group $matched {
        set length 0
        foreach net $group {
            lassign [dict get $spans $net] low high
            set length [expr {max($length, $high - $low)}]
        }
        foreach net $group {
            lassign [dict get $spans $net] low high
            if {$net in $left_ports} {
                dict set spans $net [list $low [expr {$low + $length}]]
            } else {
                dict set spans $net [list [expr {$high - $length}] $high]
            }
        }
    }

    # M2.d
    dict for {net span} $spans {
        lassign $span low high
        if {$high - $low < 0.8} {
            dict set spans $net [list $low [expr {$low + 0.8}]]
        }
    }

    # nets that must lie below others, from the columns placed above
    set below [dict create]
    dict for {net list} $terminals {
        dict set below $net {}
    }
    dict for {lower uppers} $above {
        foreach upper $uppers {
            if {$lower ni [dict get $below $upper]} {
                dict lappend below $upper $lower
            }
        }
    }

    # tracks by the left-edge rule under those constraints, counted upwards
    # from the NMOS row
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set track [dict create]
    set index 0
    while {[dict size $track] < [llength $order]} {
        set end -1e9
        set progress 0
        foreach item $order {
            set net [lindex $item 0]
            if {[dict exists $track $net]} {
                continue
            }
            lassign [dict get $spans $net] low high
            if {$low < $end + 0.45} {
                continue
            }
            set ready 1
            foreach other [dict get $below $net] {
                if {![dict exists $track $other] || [dict get $track $other] >= $index} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                dict set track $net $index
                set end $high
                set progress 1
            }
        }
        if {!$progress} {
            set left {}
            foreach item $order {
                if {![dict exists $track [lindex $item 0]]} {
                    lappend left [lindex $item 0]
                }
            }
            set relations [lmap net $left {list $net [dict get $below $net]}]
            error "$name: the wires of these nets, each over the ones listed, meet in a cycle: $relations"
        }
        incr index
    }
    set tracks $index
    if {[dict exists $frame tracks]} {
        set tracks [expr {max($tracks, [dict get $frame tracks])}]
    }
    set lower_first [expr {0.08 + $row_gap}]
    set pmos_row [expr {$lower_first + ($tracks - 1) * $track_pitch + $row_gap + 0.08}]

    # devices
    foreach item $placed {
        lassign $item shape side centre gate_x gate_y
        set y [expr {($side eq "upper" ? $pmos_row : 0) - $gate_y}]
        box 0 0 0 0
        getcell [dict get $shape cell] child 0 0 parent [snap [expr {$centre - $gate_x}]] [snap $y]
    }

    # tracks and the wires that reach them
    set half [expr {$track_width / 2}]
    dict for {net list} $terminals {
        set y [expr {$lower_first + [dict get $track $net] * $track_pitch}]
        dict set track_y $net $y
        lassign [dict get $spans $net] low high
        rect metal2 $low [expr {$y - $half}] $high [expr {$y + $half}]
        foreach item $list {
            lassign $item side x kind from
            set row [expr {$side eq "upper" ? $pmos_row : 0}]
            set end [expr {$side eq "upper" ? $y - 0.15 : $y + 0.15}]
            switch $kind {
                contact {
                    lassign $from contact_x contact_low contact_high
                    set near [expr {$side eq "upper" ? $row + $contact_low : $row + $contact_high}]
                    set far  [expr {$side eq "upper" ? $row + $contact_high : $row + $contact_low}]
                    rect metal1 [expr {min($x, $contact_x) - 0.1}] [expr {min($near, $far)}] \
                                [expr {max($x, $contact_x) + 0.1}] [expr {max($near, $far)}]
                    rect metal1 [expr {$x - 0.1}] [expr {min($near, $end)}] [expr {$x + 0.1}] [expr {max($near, $end)}]
                }
                gate {
                    rect metal1 [expr {$x - 0.1}] [expr {min($row, $end)}] [expr {$x + 0.1}] [expr {max($row, $end)}]
                }
            }
            rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # substrate and well taps along the whole row
    set bottom [expr {-$reach(lower) - $strip_gap}]
    set top [expr {$pmos_row + $reach(upper) + $strip_gap}]
    rect psd 0 [expr {$bottom - $strip_height}] $width $bottom
    rect psc 0.1 [expr {$bottom - $strip_height + 0.09}] [expr {$width - 0.1}] [expr {$bottom - 0.09}]
    rect metal1 0 [expr {$bottom - $strip_height + 0.04}] $width [expr {$bottom - 0.04}]
    rect nwell -0.4 [expr {$pmos_row - 0.4}] [expr {$width + 0.4}] [expr {$top + $strip_height + 0.4}]
    rect nsd 0 $top $width [expr {$top + $strip_height}]
    rect nsc 0.1 [expr {$top + 0.09}] [expr {$width - 0.1}] [expr {$top + $strip_height - 0.09}]
    rect metal1 0 [expr {$top + 0.04}] $width [expr {$top + $strip_height - 0.04}]
    foreach x $tap_columns {
        set y [dict get $track_y vss]
        rect metal1 [expr {$x - 0.13}] [expr {$bottom - $strip_height + 0.04}] [expr {$x + 0.13}] $y
        set x [expr {$x + $column_width}]
        set y [dict get $track_y vdd]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$top + $strip_height - 0.04}]
    }

    label_ports $ports $left_ports $spans $track_y metal2

    select top cell
    puts "$name: $count devices, $tracks tracks, [box width] x [box height] um"
    save $name
    if {$exposed eq ""} {
        gds write $name.gds
    }
    set reached [dict create]
    dict for {net x} $points {
        dict set reached $net [list $x [dict get $track_y $net]]
    }
    return [dict create width $width points $reached tracks $tracks \
                reach_lower $reach(lower) reach_upper $reach(upper)]
}

# ======================================================================
# Blocks
# ======================================================================

set subckts [dict create]
foreach file {ring coarse_counter latch_bank} {
    set subckts [dict merge $subckts [read_subckts [file join $root cells $file.sp]]]
}

proc sequence {block elements} {
    set devices {}
    foreach element $elements {
        lappend devices {*}[instance $block $element]
    }
    return $devices
}

# Splits devices into groups by the instance that holds them.
proc groups_of {devices} {
    set groups {}
    set current {}
    set key ""
    foreach device $devices {
        set name [lindex $device 0]
        set owner [expr {[string first _ $name] >= 0 ? [lindex [split $name _] 0] : "top"}]
        if {$owner ne $key && $current ne ""} {
            lappend groups $current
            set current {}
        }
        set key $owner
        lappend current $device
    }
    if {$current ne ""} {
        lappend groups $current
    }
    return $groups
}

proc phases {} {
    return {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9}
}

# ======================================================================
# Ring
# ======================================================================

# The ring is drawn as a row of cells, one for each stage with its two
# phase buffers, so that a stage's own nets stay inside a short channel.
# Nets between cells run on metal5 over the row, reached by a metal4
# riser from a stacked via on their track. Stages are placed 1 5 2 4 3,
# so no ring node spans more than two cells, and every stage has a cell
# on both sides, a dummy buffer pair at the left end. In a stage the force
# devices pair with the latch switches of the same gate.
set metal5_pitch  0.84

proc draw_ring {} {
    global metal5_pitch
    set cells [list [list ring_control [list [sequence ring {xmen1a xmen1b xmen1c xmen1d xmen2n xmen2p xmdi xmcp xmnd}]]]]
    lappend cells [list ring_dummy [list [dummies [sequence ring {xbuffer0 xbuffer5}] dummy_]]]
    foreach {stage first second} {1 0 5  5 4 9  2 6 1  4 3 8  3 2 7} {
        set devices {}
        foreach element {xmsp xmsn xmap xman xmbp xmbn xmlap xmlan xmlbp xmlbn xmlsp xmfa xmfb xmlsn} {
            lappend devices {*}[instance ring xstage${stage}_$element]
        }
        lappend cells [list ring_stage$stage [list $devices [sequence ring [list xbuffer$first xbuffer$second]]]]
    }
    lappend cells [list ring_loads [list [sequence ring {xload1 xload2 xload3 xload4 xload6 xload7 xload8 xload9}]]]
    set ports [dict get $::subckts ring ports]
    set left_ports {vdd vss en ring_on ictl}

    # nets that leave a cell
    set owners [dict create]
    foreach cell $cells {
        lassign $cell name groups
        foreach group $groups {
            foreach device $group {
                foreach net [lrange $device 4 6] {
                    if {![dict exists $owners $net] || [lsearch [dict get $owners $net] $name] < 0} {
                        dict lappend owners $net $name
                    }
                }
            }
        }
    }

    # cells in a row, drawn twice so that all share the tallest frame
    set frame [dict create]
    for {set pass 0} {$pass < 2} {incr pass} {
        set points [dict create]
        set cursor 0
        set placed {}
        foreach cell $cells {
            lassign $cell name groups
            set exposed {vdd vss}
            foreach group $groups {
                foreach device $group {
                    foreach net [lrange $device 4 6] {
                        if {([llength [dict get $owners $net]] > 1 || $net in $ports) && $net ni $exposed} {
                            lappend exposed $net
                        }
                    }
                }
            }
            set drawn [draw_block $name $groups {} {} {} $exposed $frame]
            lappend placed [list $name $cursor]
            dict for {net where} [dict get $drawn points] {
                lassign $where x y
                dict lappend points $net [list [expr {$cursor + $x}] $y]
            }
            set cursor [expr {$cursor + [dict get $drawn width]}]
            foreach key {tracks reach_lower reach_upper} {
                if {![dict exists $frame $key] || [dict get $drawn $key] > [dict get $frame $key]} {
                    dict set frame $key [dict get $drawn $key]
                }
            }
        }
    }
    set width $cursor
    load ring
    box -10000 -10000 10000 10000
    select area
    delete
    select clear
    foreach item $placed {
        lassign $item name x
        box 0 0 0 0
        getcell $name child 0 0 parent [snap $x] 0
    }

    # metal5 spans, ports to their edge, phases to one length
    set spans [dict create]
    dict for {net list} $points {
        set xs [lmap item $list {lindex $item 0}]
        set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$net in $ports && $net ni {vdd vss}} {
            if {$net in $left_ports} {
                set low 0
            } else {
                set high $width
            }
        }
        if {$net in {vdd vss}} {
            set low 0
            set high $width
        }
        dict set spans $net [list $low $high]
    }
    set length 0
    foreach net [phases] {
        lassign [dict get $spans $net] low high
        set length [expr {max($length, $high - $low)}]
    }
    foreach net [phases] {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {$high - $length}] $high]
    }

    # metal5 tracks by the left-edge rule, the ring nodes nearest the
    # channels so that their risers are short
    set nodes {a1 a2 a3 a4 a5 b1 b2 b3 b4 b5}
    set first 0
    foreach class {nodes others} {
        set order {}
        foreach net [dict keys $spans] {
            if {($net in $nodes) == ($class eq "nodes")} {
                lappend order [list $net [lindex [dict get $spans $net] 0]]
            }
        }
        set ends {}
        foreach item [lsort -real -index 1 $order] {
            set net [lindex $item 0]
            lassign [dict get $spans $net] low high
            set chosen -1
            for {set index 0} {$index < [llength $ends]} {incr index} {
                if {[lindex $ends $index] + 0.45 <= $low} {
                    set chosen $index
                    break
                }
            }
            if {$chosen < 0} {
                lappend ends $high
                set chosen [expr {[llength $ends] - 1}]
            } else {
                lset ends $chosen $high
            }
            dict set track_y $net [expr {1.0 + ($first + $chosen) * $metal5_pitch}]
        }
        set first [expr {$first + [llength $ends]}]
    }

    # tracks, risers and via stacks
    dict for {net list} $points {
        set y [dict get $track_y $net]
        lassign [dict get $spans $net] low high
        rect metal5 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
        foreach item $list {
            lassign $item x from
            set bottom [expr {min($from, $y) - 0.15}]
            set top [expr {max(max($from, $y) + 0.15, $bottom + 0.8)}]
            rect metal3 [expr {$x - 0.1}] [expr {$from - 0.4}] [expr {$x + 0.1}] [expr {$from + 0.4}]
            rect via2 [expr {$x - 0.1}] [expr {$from - 0.1}] [expr {$x + 0.1}] [expr {$from + 0.1}]
            rect via3 [expr {$x - 0.1}] [expr {$from - 0.1}] [expr {$x + 0.1}] [expr {$from + 0.1}]
            rect metal4 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    label_ports $ports $left_ports $spans $track_y metal5

    select top cell
    puts "ring: [llength $cells] cells, $first metal5 tracks, [box width] x [box height] um"
    save ring
    gds write ring.gds
}

proc draw_coarse_counter {} {
    set elements {}
    foreach words [dict get $::subckts coarse_counter lines] {
        if {[string match x* [lindex $words 0]]} {
            lappend elements [lindex $words 0]
        }
    }
    set groups [groups_of [sequence coarse_counter $elements]]
    draw_block coarse_counter $groups [dict get $::subckts coarse_counter ports] {vdd vss ph0 ph5} {}
}

# Each clock branch drives six neighbouring samplers, and the three
# branches are drawn to one length.
proc draw_latch_bank {} {
    set groups [list [sequence latch_bank {xmkrn xmkrp}]]
    foreach branch {0 1 2} {
        lappend groups [sequence latch_bank [list xmk${branch}n xmk${branch}p]]
        for {set index [expr {6 * $branch}]} {$index < 6 * $branch + 6} {incr index} {
            lappend groups [sequence latch_bank xsample$index]
        }
    }
    set inputs [concat vdd vss clk [phases] {g0 g1 g2 g3 c0 c1 c2 c3}]
    draw_block latch_bank $groups [dict get $::subckts latch_bank ports] $inputs \
        [list [phases] {ck0 ck1 ck2}]
}

# Magic leaves with status 0 after a script error, so the error is caught
# here and turned into a failing exit.
if {[catch {
    foreach cell $cells {
        draw_$cell
    }
} message]} {
    puts stderr "core_layout: $message"
    exit 1
}
quit -noprompt

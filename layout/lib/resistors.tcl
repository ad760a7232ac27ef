# Folded rppd chain

namespace eval resistors {
    variable cells {}

    # dimensions in 5 nm units, from the kit's rppd generator
    variable head 86
    variable contact 56
    variable pad 29
    variable endgap 104
    variable spacing 96
    variable extblock 36

    # Poly of the chain stands 0.8 um below the cell, which keeps its
    # EXTBlock 0.31 um from the pSD of the tap ring above (EXTB.c).
    variable clearance 160
}

# Paint one box
proc resistors::paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Convert microns to internal units
proc resistors::internal_units {value} {
    return [expr {int(round($value * 200.0))}]
}

# Generate one segment cell
proc resistors::segment_cell {w l} {
    variable cells
    set key "$w $l"
    if {![dict exists $cells $key]} {
        # Single contacts rather than bars (CntB.h1), and no Metal2 over them
        dict set cells $key [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
            guard 0 bar 0 vias 0 doports 0]
    }
    return [dict get $cells $key]
}

# Order the segments from one net
proc resistors::chain {devices start} {
    set segments [dict filter $devices script {name spec} {expr {[dict get $spec type] eq "rppd"}}]
    set order {}
    set net $start
    while {[dict size $segments]} {
        set next [dict filter $segments script {name spec} {expr {[dict get $spec plus] eq $net}}]
        if {[dict size $next] != 1} {
            error "the rppd segments do not form one chain from $start (at $net)"
        }
        set name [lindex [dict keys $next] 0]
        lappend order $name
        set net [dict get $segments $name minus]
        dict unset segments $name
    }
    return $order
}

# Stack vias from Metal1 up
proc resistors::stack {x y top} {
    paint_box m1 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    paint_box m2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    paint_box via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint_box m3 [expr {$x - 20}] [expr {$y - 80}] [expr {$x + 20}] [expr {$y + 80}]
    paint_box via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint_box m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via3 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    if {$top eq "m5"} {
        paint_box m5 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
        paint_box via4 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    }
}

# Draw an L-shaped Metal1 jumper
proc resistors::jumper {x1 y1 x2 y2} {
    variable pad
    paint_box m1 [expr {min($x1, $x2) - $pad}] [expr {$y1 - 30}] [expr {max($x1, $x2) + $pad}] [expr {$y1 + 30}]
    paint_box m1 [expr {$x2 - $pad}] [expr {min($y1, $y2) - 30}] [expr {$x2 + $pad}] [expr {max($y1, $y2) + 30}]
}

# Draw a Metal4 lead from a stack up to the bottom of a trunk
proc resistors::lead {x y legY trunk} {
    lassign $trunk trunkX - trunkLow
    set viaY [expr {$trunkLow + 80}]
    paint_box m4 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$legY + 30}]
    paint_box m4 [expr {min($x, $trunkX) - 30}] [expr {$legY - 30}] [expr {max($x, $trunkX) + 30}] [expr {$legY + 30}]
    paint_box m4 [expr {$trunkX - 30}] [expr {$legY - 30}] [expr {$trunkX + 30}] [expr {$viaY + 30}]
    paint_box m3 [expr {$trunkX - 20}] [expr {$viaY - 80}] [expr {$trunkX + 20}] [expr {$viaY + 80}]
    paint_box m4 [expr {$trunkX - 50}] [expr {$viaY - 50}] [expr {$trunkX + 50}] [expr {$viaY + 50}]
    paint_box via3 [expr {$trunkX - 20}] [expr {$viaY - 20}] [expr {$trunkX + 20}] [expr {$viaY + 20}]
}

# Return the Metal4 boxes of a lead and its stack pad
proc resistors::lead_boxes {x y legY trunk} {
    lassign $trunk trunkX - trunkLow
    set viaY [expr {$trunkLow + 80}]
    list [list [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]] \
        [list [expr {$x - 30}] [expr {min($y, $legY) - 30}] [expr {$x + 30}] [expr {max($y, $legY) + 30}]] \
        [list [expr {min($x, $trunkX) - 30}] [expr {$legY - 30}] [expr {max($x, $trunkX) + 30}] [expr {$legY + 30}]] \
        [list [expr {$trunkX - 50}] [expr {min($legY, $viaY) - 50}] [expr {$trunkX + 50}] [expr {max($legY, $viaY) + 50}]]
}

# Test two sets of boxes for a Metal4 space violation
proc resistors::clash {first second} {
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            if {$ax1 < $bx2 + 50 && $bx1 < $ax2 + 50 && $ay1 < $by2 + 50 && $by1 < $ay2 + 50} {
                return 1
            }
        }
    }
    return 0
}

# Draw the chain below the cell and wire its ends. The segments run
# across in rows that turn at alternate ends. The start end goes to the
# bottom of its trunk, or to the MIM's bottom plate when its net has no
# trunk, and the first row starts under that trunk or the MIM. The
# returned boxes are the EXTBlock that Magic leaves out.
proc resistors::build {devices ends mimbox cell} {
    variable head
    variable contact
    variable endgap
    variable spacing
    variable extblock
    variable clearance
    lassign $cell left bottom right top
    lassign $mimbox mimLeft mimBottom mimRight mimTop
    set segments [dict filter $devices script {name spec} {expr {[dict get $spec type] eq "rppd"}}]
    set inner [lmap spec [dict values $segments] {dict get $spec minus}]
    set start [lmap spec [dict values $segments] {expr {[dict get $spec plus] in $inner ? [continue] : [dict get $spec plus]}}]
    if {[llength $start] != 1} {
        error "the rppd segments do not form one chain"
    }
    set names [chain $devices $start]
    set finish [dict get $devices [lindex $names end] minus]
    if {![dict exists $ends $finish]} {
        error "the rppd chain ends at $finish, which has no trunk"
    }
    set startTrunk [dict exists $ends $start]
    if {$startTrunk} {
        set anchor [lindex [dict get $ends $start] 0]
    } elseif {[llength $mimbox]} {
        set anchor [expr {($mimLeft + $mimRight) / 2}]
    } else {
        error "the rppd chain starts at $start, which has neither a trunk nor a MIM"
    }
    set count [llength $names]
    set width 0
    set length 0
    foreach name $names {
        set width [expr {max($width, [internal_units [dict get $devices $name w]])}]
        set length [expr {max($length, [internal_units [dict get $devices $name l]])}]
    }

    # fold into rows across the cell
    set span [expr {$length + 2 * $head}]
    set pitch [expr {$span + $endgap}]
    set room [expr {$right - $left - 700}]
    set columns [expr {max(1, min($count, ($room + $endgap) / $pitch))}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set columns [expr {($count + $rows - 1) / $rows}]
    set stripWidth [expr {$columns * $pitch - $endgap}]
    set rowPitch [expr {$width + $spacing}]
    puts "layout: $count rppd segments in $rows rows of $columns"

    # Start the first row from the right when the start trunk lies right
    # of the finish trunk, so that the two leads need not cross.
    set direction 1
    if {$startTrunk && $anchor > [lindex [dict get $ends $finish] 0]} {
        set direction -1
    }

    # Put the first stack under the anchor, and the last one 1.2 um further
    # out when both ends fall on the start side.
    set startOffset [expr {$contact - $head + 200}]
    set sameSide [expr {$rows % 2 == 0}]
    set startReach [expr {$sameSide ? $startOffset + 240 + 50 : $startOffset + 50}]
    set farReach [expr {$sameSide ? 40 : 200 - ($head - $contact) + 50}]
    if {$direction > 0} {
        set origin [expr {$anchor + $startOffset}]
        set origin [expr {min($origin, $right - $stripWidth - $farReach)}]
        set origin [expr {max($origin, $left + $startReach)}]
    } else {
        set origin [expr {$anchor - $startOffset}]
        set origin [expr {max($origin, $left + $stripWidth + $farReach)}]
        set origin [expr {min($origin, $right - $startReach)}]
    }
    set stripTop [expr {$bottom - $clearance}]

    # place segments and join neighbours
    set terminals {}
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        set row [expr {$k / $columns}]
        set position [expr {$k % $columns}]
        set column [expr {$row % 2 ? $columns - 1 - $position : $position}]
        set x [expr {$origin + $direction * ($span / 2 + $column * $pitch)}]
        set y [expr {$stripTop - $width / 2 - $row * $rowPitch}]
        set segment [segment_cell [dict get $devices $name w] [dict get $devices $name l]]
        box values $x $y $x $y
        getcell $segment 90 child 0 0 parent $x $y
        set half [expr {[internal_units [dict get $devices $name l]] / 2 + $contact}]
        set sign [expr {($row % 2 ? 1 : -1) * $direction}]
        set plus [list [expr {$x + $sign * $half}] $y]
        set minus [list [expr {$x - $sign * $half}] $y]
        if {[llength $terminals]} {
            jumper {*}[lindex $terminals end] {*}$plus
        }
        lappend terminals $minus
        if {$k == 0} {
            set first $plus
        }
    }

    # stacks at both ends
    lassign $first startX startY
    jumper $startX $startY [expr {$startX - $direction * 200}] $startY
    set startX [expr {$startX - $direction * 200}]
    stack $startX $startY [expr {$startTrunk ? "m4" : "m5"}]
    lassign [lindex $terminals end] x y
    set endX [expr {$x + $direction * ($sameSide ? -440 : 200)}]
    jumper $x $y $endX $y
    stack $endX $y m4
    set legY [expr {$stripTop - $width / 2 + 150}]

    # start end to the MIM's bottom plate on Metal5
    if {!$startTrunk} {
        set tabX [expr {max($mimLeft + 50, min($mimRight - 50, $startX))}]
        set turn [expr {$mimBottom - 200}]
        paint_box m5 [expr {$startX - 50}] [expr {$startY - 50}] [expr {$startX + 50}] [expr {$turn + 50}]
        paint_box m5 [expr {min($startX, $tabX) - 50}] [expr {$turn - 50}] [expr {max($startX, $tabX) + 50}] [expr {$turn + 50}]
        paint_box m5 [expr {$tabX - 50}] [expr {$turn - 50}] [expr {$tabX + 50}] [expr {$mimBottom + 100}]

        # far end to the bottom of its trunk on Metal4, over the first stack
        lead $endX $y $legY [dict get $ends $finish]
    } else {
        # Both ends go to their trunks on Metal4, with the legs 0.75 um
        # apart in whichever order keeps the two leads from crossing.
        set done 0
        foreach {startLeg endLeg} [list [expr {$legY + 150}] $legY $legY [expr {$legY + 150}]] {
            set startBoxes [lead_boxes $startX $startY $startLeg [dict get $ends $start]]
            set endBoxes [lead_boxes $endX $y $endLeg [dict get $ends $finish]]
            if {![clash $startBoxes $endBoxes]} {
                lead $startX $startY $startLeg [dict get $ends $start]
                lead $endX $y $endLeg [dict get $ends $finish]
                set done 1
                break
            }
        }
        if {!$done} {
            error "the leads from the rppd chain to the $start and $finish trunks cross"
        }
    }

    # EXTBlock per row, joined across the gaps between rows
    set boxes {}
    for {set row 0} {$row < $rows} {incr row} {
        set used [expr {min($columns, $count - $row * $columns)}]
        set from [expr {$row % 2 ? $columns - $used : 0}]
        set rowTop [expr {$stripTop - $row * $rowPitch}]
        set rowBottom [expr {$rowTop - $width}]
        set near [expr {$origin + $direction * ($from * $pitch - $extblock)}]
        set far [expr {$origin + $direction * (($from + $used) * $pitch - $endgap + $extblock)}]
        lappend boxes [list [expr {min($near, $far)}] \
            [expr {$rowBottom - ($row == $rows - 1 ? $extblock : $spacing / 2)}] \
            [expr {max($near, $far)}] \
            [expr {$rowTop + ($row == 0 ? $extblock : $spacing / 2)}]]
    }
    return $boxes
}

# Add boxes on one layer to a cell of a GDS file. Magic writes no EXTBlock
# (111/0) over rppd, which the kit's DRC and LVS need. Boxes are in nm.
proc resistors::add_gds_boxes {path cell layer datatype boxes} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set offset 0
    set size [string length $data]
    set inside 0
    set records ""
    foreach area $boxes {
        lassign $area x1 y1 x2 y2
        append records [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] \
            [binary format SSS 6 0x0E02 $datatype] \
            [binary format SSI10 44 0x1003 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
            [binary format SS 4 0x1100]
    }
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Su length
        binary scan $data @[expr {$offset + 2}]Su kind
        if {$length < 4} {
            break
        }
        if {$kind == 0x0606} {
            set name [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] "\0"]
            set inside [expr {$name eq $cell}]
        }
        if {$kind == 0x0700 && $inside} {
            set handle [open $path wb]
            puts -nonewline $handle [string range $data 0 [expr {$offset - 1}]]
            puts -nonewline $handle $records
            puts -nonewline $handle [string range $data $offset end]
            close $handle
            return
        }
        incr offset $length
    }
    error "$path: no cell $cell"
}

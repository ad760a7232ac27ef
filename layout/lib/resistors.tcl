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

# Draw the chain below the cell and wire its ends. The segments run
# across in rows that turn at alternate ends, the first row starts under
# the MIM, and the returned boxes are the EXTBlock that Magic leaves out.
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

    # Put the first stack under the MIM, and the last one 1.2 um further
    # out when both ends fall on the left.
    set startOffset [expr {$contact - $head + 200}]
    set leftEnd [expr {$rows % 2 == 0}]
    set reach [expr {$leftEnd ? $startOffset + 240 + 50 : $startOffset + 50}]
    set rightReach [expr {$leftEnd ? 40 : 200 - ($head - $contact) + 50}]
    set stripLeft [expr {($mimLeft + $mimRight) / 2 + $startOffset}]
    set stripLeft [expr {min($stripLeft, $right - $stripWidth - $rightReach)}]
    set stripLeft [expr {max($stripLeft, $left + $reach)}]
    set stripTop [expr {$bottom - $clearance}]

    # place segments and join neighbours
    set terminals {}
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        set row [expr {$k / $columns}]
        set position [expr {$k % $columns}]
        set column [expr {$row % 2 ? $columns - 1 - $position : $position}]
        set x [expr {$stripLeft + $span / 2 + $column * $pitch}]
        set y [expr {$stripTop - $width / 2 - $row * $rowPitch}]
        set segment [segment_cell [dict get $devices $name w] [dict get $devices $name l]]
        box values $x $y $x $y
        getcell $segment 90 child 0 0 parent $x $y
        set half [expr {[internal_units [dict get $devices $name l]] / 2 + $contact}]
        set sign [expr {$row % 2 ? 1 : -1}]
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

    # start end to the MIM's bottom plate on Metal5
    lassign $first x y
    set startX [expr {$x - 200}]
    jumper $x $y $startX $y
    stack $startX $y m5
    set tabX [expr {max($mimLeft + 50, min($mimRight - 50, $startX))}]
    set turn [expr {$mimBottom - 200}]
    paint_box m5 [expr {$startX - 50}] [expr {$y - 50}] [expr {$startX + 50}] [expr {$turn + 50}]
    paint_box m5 [expr {min($startX, $tabX) - 50}] [expr {$turn - 50}] [expr {max($startX, $tabX) + 50}] [expr {$turn + 50}]
    paint_box m5 [expr {$tabX - 50}] [expr {$turn - 50}] [expr {$tabX + 50}] [expr {$mimBottom + 100}]

    # far end to the bottom of its trunk on Metal4, over the first stack
    lassign [lindex $terminals end] x y
    set endX [expr {$leftEnd ? $x - 440 : $x + 200}]
    jumper $x $y $endX $y
    stack $endX $y m4
    lassign [dict get $ends $finish] trunkX - trunkLow
    set legY [expr {$stripTop - $width / 2 + 150}]
    paint_box m4 [expr {$endX - 30}] [expr {$y - 30}] [expr {$endX + 30}] [expr {$legY + 30}]
    paint_box m4 [expr {min($endX, $trunkX) - 30}] [expr {$legY - 30}] [expr {max($endX, $trunkX) + 30}] [expr {$legY + 30}]
    set viaY [expr {$trunkLow + 80}]
    paint_box m4 [expr {$trunkX - 30}] [expr {$legY - 30}] [expr {$trunkX + 30}] [expr {$viaY + 30}]
    paint_box m3 [expr {$trunkX - 20}] [expr {$viaY - 80}] [expr {$trunkX + 20}] [expr {$viaY + 80}]
    paint_box m4 [expr {$trunkX - 50}] [expr {$viaY - 50}] [expr {$trunkX + 50}] [expr {$viaY + 50}]
    paint_box via3 [expr {$trunkX - 20}] [expr {$viaY - 20}] [expr {$trunkX + 20}] [expr {$viaY + 20}]

    # EXTBlock per row, joined across the gaps between rows
    set boxes {}
    for {set row 0} {$row < $rows} {incr row} {
        set used [expr {min($columns, $count - $row * $columns)}]
        set from [expr {$row % 2 ? $columns - $used : 0}]
        set rowTop [expr {$stripTop - $row * $rowPitch}]
        set rowBottom [expr {$rowTop - $width}]
        lappend boxes [list [expr {$stripLeft + $from * $pitch - $extblock}] \
            [expr {$rowBottom - ($row == $rows - 1 ? $extblock : $spacing / 2)}] \
            [expr {$stripLeft + ($from + $used) * $pitch - $endgap + $extblock}] \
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

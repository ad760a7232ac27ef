# Matched rows

namespace eval rows {
    variable cells {}
    variable channels {}
    variable order {}
    variable slots {}
    variable dry 0

    # nets with free neighbour tracks
    variable critical {}

    # ports whose trunks take the leftmost or rightmost free column
    variable sides {}

    # dimensions in 5 nm units
    variable pitch 120
    variable stub 52
    variable wire 40
    variable band 72
    variable cut 32
    variable gap 120
    variable wellgap 360
    variable wellmargin 124
    variable tiemargin 120
    variable ringmargin 120

    # Rings around own wells stand 3.1 um off, which keeps the 1.8 um
    # between wells of different nets (NW.b1) past both well overhangs.
    variable wellring 620
    variable rowgap 80
    variable tiergap 400

    # Groups of both types stand 2.44 um apart, because an N-well reaches
    # 0.62 um past its ring and must stay 0.62 um from a substrate tap (NW.f1).
    variable mixgap 488
}

# rings and routing of the rows
source [file join [file dirname [info script]] rings.tcl]
source [file join [file dirname [info script]] routing.tcl]

# Convert microns to internal units
proc rows::internal_units {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one box
proc rows::paint_box {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} {
        return
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Generate one device cell
proc rows::device_cell {type w l ng} {
    variable cells
    set finger [format %.4f [expr {double($w) / $ng}]]
    set finger [string trimright [string trimright $finger 0] .]
    set key "$type $finger $l $ng"
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    if {$finger < 0.3 || $l < 0.3} {
        error "finger $finger x $l um of a $type is below the range this row builder computes"
    }
    set generator [expr {$type eq "nmos" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
    set name [magic::gencell_makecell $generator w $finger l $l nf $ng m 1 \
        guard 0 topc 0 botc 1 conn_gates 1 gate_ring 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]

    # These offsets follow the generator, which puts the contacts 0.19 um from
    # each gate and one poly contact 0.22 um below the diffusion, with the
    # core centred on 0 0.
    set pitch [expr {$l + 0.38}]
    set shift 0.095
    set bottom [expr {-$finger / 2.0 + $shift}]
    set top [expr {$finger / 2.0 + $shift}]
    set contacts {}
    for {set j 0} {$j <= $ng} {incr j} {
        set x [expr {($j - $ng / 2.0) * $pitch}]
        lappend contacts [list [internal_units [expr {$x - 0.08}]] [internal_units [expr {$bottom + 0.07}]] \
            [internal_units [expr {$x + 0.08}]] [internal_units [expr {$top - 0.07}]]]
    }
    set gates {}
    for {set j 0} {$j < $ng} {incr j} {
        set x [expr {($j + 0.5 - $ng / 2.0) * $pitch}]
        lappend gates [list [internal_units [expr {$x - $l / 2.0 + 0.07}]] [internal_units [expr {$bottom - 0.30}]] \
            [internal_units [expr {$x + $l / 2.0 - 0.07}]] [internal_units [expr {$bottom - 0.14}]]]
    }
    set half [expr {$ng * $pitch / 2.0 + 0.15}]
    set core [list [internal_units -$half] [internal_units [expr {$bottom - 0.37}]] [internal_units $half] [internal_units [expr {$top + 0.18}]]]
    set record [dict create name $name type $type w $finger l $l ng $ng core $core \
        contacts $contacts gates $gates]
    dict set cells $key $record
    return $record
}

# Pad a row with dummies
proc rows::row_items {devices names rail wells} {
    set items {}
    foreach name $names {
        if {$name eq "TAP"} {
            lappend items [list TAP {}]
            continue
        }
        lappend items [list $name [dict get $devices $name]]
    }
    if {![llength $items]} {
        return {}
    }
    # Tie a dummy in an own well to the well net rather than to the rail,
    # because a source at VDD in a well at Y or X would forward-bias.
    set ends {}
    foreach position {0 end} {
        lassign [lindex $items $position] name spec
        set net [expr {$wells eq "own" ? [dict get $spec b] : $rail}]
        set finger [expr {double([dict get $spec w]) / [dict get $spec ng]}]
        lappend ends [list DUM_$name [dict create type [dict get $spec type] \
            d $net g $net s $net b [dict get $spec b] w $finger l [dict get $spec l] ng 1]]
    }
    return [list [lindex $ends 0] {*}$items [lindex $ends 1]]
}

# Lay out one row
proc rows::row_layout {devices names rail wells} {
    variable gap
    variable wellgap
    variable wellmargin
    variable tiemargin
    variable band
    set items [row_items $devices $names $rail $wells]
    set placed {}
    set segments {}
    set cursor 0
    set height 0
    set previous ""
    set type ""
    foreach item $items {
        lassign $item name spec

        # A tap stands a tie margin off its neighbours.
        if {$name eq "TAP"} {
            if {$wells eq "own"} {
                error "a tap in a row of own wells is not drawn"
            }
            set cursor [expr {$cursor + $tiemargin}]
            lappend placed [list TAP {} {} $cursor 0]
            set cursor [expr {$cursor + $band + $tiemargin - $gap}]
            continue
        }
        set type [dict get $spec type]
        set cell [device_cell [dict get $spec type] [dict get $spec w] [dict get $spec l] [dict get $spec ng]]
        lassign [dict get $cell core] x1 y1 x2 y2
        set bulk [dict get $spec b]
        if {$previous ne ""} {
            if {$wells eq "own" && $bulk ne $previous} {
                set cursor [expr {$cursor + 2 * ($tiemargin + $band + $wellmargin) + $wellgap}]
            } else {
                set cursor [expr {$cursor + $gap}]
            }
        }
        if {$wells eq "own" && $bulk ne $previous} {
            lappend segments [list $bulk $cursor]
        }
        set previous $bulk
        lappend placed [list $name $spec $cell [expr {$cursor - $x1}] [expr {-$y1}]]
        set cursor [expr {$cursor + $x2 - $x1}]
        set height [expr {max($height, $y2 - $y1)}]
        if {$wells eq "own"} {
            lset segments end [list $bulk [lindex $segments end 1] $cursor]
        }
    }
    set margin [expr {$wells eq "own" ? $tiemargin + $band : 0}]
    return [dict create items $placed segments $segments width [expr {$cursor + 2 * $margin}] \
        height [expr {$height + 2 * $margin}] margin $margin cells $height type $type rail $rail]
}

# Draw a laid-out row
proc rows::draw_row {row x0 y0 channel} {
    variable gap
    variable tiemargin
    variable band
    variable dry
    set margin [dict get $row margin]
    set base [expr {$y0 + $margin}]
    set left [expr {$x0 + $margin}]
    set items [dict get $row items]
    set gateStraps {}
    foreach item $items {
        lassign $item name spec cell dx dy
        set x [expr {$left + $dx}]
        set y [expr {$base + $dy}]
        if {$name eq "TAP"} {
            set tie [tap [dict get $row type] $x [expr {$base + 74}] [expr {$base + [dict get $row cells] - 36}]]
            connect "$channel sd" [dict get $row rail] {*}$tie
            lappend gateStraps {}
            continue
        }
        if {!$dry} {
            box values $x $y $x $y
            getcell [dict get $cell name] child 0 0 parent $x $y
        }

        # Put the drains inside when the stripes are odd in number, so that a
        # drain has the smaller diffusion and the shorter track.
        set stripes [llength [dict get $cell contacts]]
        set inside [expr {$stripes % 2}]
        set index 0
        foreach contact [dict get $cell contacts] {
            lassign $contact contactLeft contactBottom contactRight contactTop
            set net [dict get $spec [expr {($index + $inside) % 2 ? "s" : "d"}]]
            connect "$channel sd" $net [expr {$x + ($contactLeft + $contactRight) / 2}] [expr {$y + $contactTop - 10}]
            incr index
        }
        set gates [dict get $cell gates]
        lassign [lindex $gates 0] gateLeft gateBottom
        lassign [lindex $gates end] - - gateRight gateTop
        lappend gateStraps [list [dict get $spec g] [expr {$x + $gateLeft}] [expr {$y + $gateBottom}] \
            [expr {$x + $gateRight}] [expr {$y + $gateTop}] [lindex $gates [expr {[llength $gates] / 2}]] $x $y $dx]
    }

    # join neighbouring gate straps
    set runs {}
    set broken 0
    foreach entry $gateStraps {
        if {$entry eq ""} {
            set broken 1
            continue
        }
        lassign $entry net strapLeft strapBottom strapRight strapTop - - - dx
        set last [lindex $runs end end]
        if {[llength $runs] && !$broken && [lindex $last 0] eq $net && [lindex $last 2] == $strapBottom
                && $strapLeft - [lindex $last 3] <= $gap + 200} {
            lset runs end end+1 $entry
        } else {
            lappend runs [list $entry]
        }
        set broken 0
    }
    foreach run $runs {
        set count [llength $run]
        if {$count == 1} {
            lassign [lindex $run 0] net - - - - middle x y
            lassign $middle gateLeft gateBottom gateRight gateTop
            connect "$channel g" $net [expr {$x + ($gateLeft + $gateRight) / 2}] [expr {$y + $gateTop - 10}]
            continue
        }
        for {set i 1} {$i < $count} {incr i} {
            lassign [lindex $run [expr {$i - 1}]] net - strapBottom strapRight strapTop
            lassign [lindex $run $i] - nextLeft
            paint_box m1 [expr {$strapRight - 20}] $strapBottom [expr {$nextLeft + 20}] $strapTop
        }
        set i [expr {$count / 2}]
        lassign [lindex $run [expr {$i - 1}]] net - strapBottom strapRight strapTop
        lassign [lindex $run $i] - nextLeft
        connect "$channel g" $net [expr {($strapRight + $nextLeft) / 2}] [expr {$strapTop - 10}]
    }

    # tie own wells to bulk
    foreach segment [dict get $row segments] {
        lassign $segment net wellStart wellEnd
        set inner [list [expr {$left + $wellStart - $tiemargin}] [expr {$base - $tiemargin}] \
            [expr {$left + $wellEnd + $tiemargin}] [expr {$y0 + [dict get $row height] - $band}]]
        set tie [well_tie $inner]
        connect "$channel sd" $net $tie [expr {[lindex $inner 3] - 20}]
    }
}

# Draw one tier
proc rows::draw_tier {devices tier groups x0 top} {
    variable band
    variable pitch
    variable ringmargin
    variable wellring
    variable rowgap
    variable gap
    variable order

    # lay out every row
    set count 0
    set layouts {}
    foreach group $groups {
        set rowlist {}
        foreach names [dict get $group rows] {
            lappend rowlist [row_layout $devices $names [dict get $group rail] [dict get $group wells]]
        }
        lappend layouts $rowlist
        set count [expr {max($count, [llength $rowlist])}]
    }

    # size rows by tallest group
    set own [expr {"own" in [lmap group $groups {dict get $group wells}]}]
    set heights {}
    for {set r 0} {$r < $count} {incr r} {
        set height 0
        foreach rowlist $layouts {
            set row [lindex $rowlist $r]
            if {$row ne ""} {
                set height [expr {max($height, [dict get $row height])}]
            }
        }
        lappend heights $height
        lappend order "$tier $r sd" "$tier $r g"
    }

    # stack channels and rows
    set inner [expr {$top - $band}]
    set y [expr {$inner - $ringmargin}]
    set tracks {}
    set rowtops {}
    set previous ""
    for {set r 0} {$r < $count} {incr r} {
        set index [place_tracks tracks "$tier $r sd" $y]
        set rowtop [expr {$y - $index * $pitch - $rowgap}]
        if {$own} {
            set limit [expr {$previous eq "" ? $inner - $wellring : $previous - $wellring}]
            set rowtop [expr {min($rowtop, $limit)}]
        }
        lappend rowtops $rowtop
        set y [expr {$rowtop - [lindex $heights $r] - $rowgap}]
        set previous [expr {$rowtop - [lindex $heights $r]}]
        set index [place_tracks tracks "$tier $r g" $y]
        set y [expr {$y - $index * $pitch - $gap}]
    }
    set bottom [expr {$y - $ringmargin + $gap}]
    if {$own} {
        set bottom [expr {min($bottom, $previous - $wellring)}]
    }

    # place groups in rings
    set x $x0
    set index 0
    foreach group $groups rowlist $layouts {
        set margin [expr {[dict get $group wells] eq "own" ? $wellring : $ringmargin}]
        set width 0
        foreach row $rowlist {
            set width [expr {max($width, [dict get $row width])}]
        }
        set left [expr {$x + $band + $margin}]
        set r 0
        foreach row $rowlist {
            set rowLeft [expr {$left + ($width - [dict get $row width]) / 2}]
            set rowtop [lindex $rowtops $r]
            draw_row $row $rowLeft [expr {$rowtop - [lindex $heights $r]}] "$tier $r"
            incr r
        }
        set ringbox [list [expr {$x + $band}] $bottom [expr {$left + $width + $margin}] $inner]
        set sides [group_ring $group $ringbox]

        # tap ring to rail
        for {set r 0} {$r < $count} {incr r} {
            connect "$tier $r sd" [dict get $group rail] [lindex $sides 0]
        }
        set x [expr {$left + $width + $margin + $band + [spacing $groups $index]}]
        incr index
    }
    return [list $tracks [expr {$bottom - $band}]]
}

# Space after a group
proc rows::spacing {groups index} {
    variable gap
    variable mixgap
    set next [lindex $groups [expr {$index + 1}]]
    if {$next eq "" || [dict get $next type] eq [dict get [lindex $groups $index] type]} {
        return $gap
    }
    return $mixgap
}

# Measure one tier
proc rows::tier_width {devices groups} {
    variable band
    variable ringmargin
    variable wellring
    variable gap
    set total 0
    set index 0
    foreach group $groups {
        set margin [expr {[dict get $group wells] eq "own" ? $wellring : $ringmargin}]
        set width 0
        foreach names [dict get $group rows] {
            set row [row_layout $devices $names [dict get $group rail] [dict get $group wells]]
            set width [expr {max($width, [dict get $row width])}]
        }
        set total [expr {$total + $width + 2 * ($margin + $band) + [spacing $groups $index]}]
        incr index
    }
    return [expr {$total - $gap}]
}

# Place every tier
proc rows::place_tiers {devices tiers widths widest} {
    variable tiergap
    set top 0
    set tracks {}
    set index 0
    foreach groups $tiers width $widths {
        lassign [draw_tier $devices $index $groups [expr {($widest - $width) / 2}] $top] found bottom
        set tracks [dict merge $tracks $found]
        set top [expr {$bottom - $tiergap}]
        incr index
    }
    return $tracks
}

# Add unplaced devices to rows
proc rows::complete {devices floorplan} {
    set placed {}
    set devices [dict filter $devices script {name spec} {expr {[dict get $spec type] in {nmos pmos}}}]
    foreach tier $floorplan {
        foreach group $tier {
            lappend placed {*}[lsearch -all -inline -not -exact [concat {*}[dict get $group rows]] TAP]
        }
    }
    foreach name $placed {
        if {![dict exists $devices $name]} {
            error "the floorplan names $name, which the device table does not hold"
        }
    }
    foreach name [lsort [dict keys $devices]] {
        if {$name in $placed} {
            continue
        }
        set kind [dict get $devices $name group]
        set done 0
        for {set t 0} {$t < [llength $floorplan] && !$done} {incr t} {
            for {set g 0} {$g < [llength [lindex $floorplan $t]] && !$done} {incr g} {
                set group [lindex $floorplan $t $g]
                set rowlist [dict get $group rows]
                for {set r 0} {$r < [llength $rowlist] && !$done} {incr r} {
                    set kinds [lmap other [lindex $rowlist $r] {
                        expr {$other eq "TAP" ? [continue] : [dict get $devices $other group]}
                    }]
                    if {$kind in $kinds} {
                        lset rowlist $r end+1 $name
                        lset floorplan $t $g [dict replace $group rows $rowlist]
                        set done 1
                    }
                }
            }
        }
        if {!$done} {
            error "$name is in no floorplan row, and no row holds a device of its group $kind"
        }
        puts "layout: $name is not in the floorplan, so it ends a $kind row"
    }
    return $floorplan
}

# Split a device into parallel parts of equal fingers
proc rows::split {devices name parts} {
    set spec [dict get $devices $name]
    set fingers [dict get $spec ng]
    if {$fingers % $parts} {
        error "$name has $fingers fingers, which do not split into $parts parts"
    }
    set part [dict replace $spec w [expr {double([dict get $spec w]) / $parts}] ng [expr {$fingers / $parts}]]
    set result {}
    dict for {key spec} $devices {
        if {$key ne $name} {
            dict set result $key $spec
            continue
        }
        for {set i 1} {$i <= $parts} {incr i} {
            dict set result ${name}_$i $part
        }
    }
    return $result
}

# Build the whole cell
proc rows::build {cell devices ports floorplan} {
    variable channels
    variable order
    variable slots
    variable dry
    set floorplan [complete $devices $floorplan]

    # classify the groups
    set tiers {}
    foreach tier $floorplan {
        set groups {}
        foreach group $tier {
            set names [lsearch -all -inline -not -exact [concat {*}[dict get $group rows]] TAP]
            set type [dict get $devices [lindex $names 0] type]
            set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
            set wells shared
            foreach name $names {
                if {[dict get $devices $name b] ne $rail} {
                    set wells own
                }
            }
            lappend groups [dict merge $group [dict create type $type rail $rail wells $wells]]
        }
        lappend tiers $groups
    }
    set widths [lmap groups $tiers {tier_width $devices $groups}]
    set widest [tcl::mathfunc::max {*}$widths]

    # Lay out once without drawing to find the terminals, then plan the
    # trunks and tracks.
    puts "layout: planning [llength $tiers] tiers"
    set dry 1
    set channels {}
    set order {}
    set slots {}
    place_tiers $devices $tiers $widths $widest
    set trunks [plan_routes $ports 0 $widest]
    set tracks 0
    dict for {key assigned} $slots {
        set tracks [expr {$tracks + [tcl::mathfunc::max {*}[dict values $assigned]] + 1}]
    }
    puts "layout: [dict size $trunks] trunks, $tracks tracks"

    # draw devices, rings and routing
    set dry 0
    set channels {}
    set order {}
    load $cell
    units internal
    set tracks [place_tiers $devices $tiers $widths $widest]
    set ends [route $tracks $trunks $ports]

    # label ports at trunk tops
    set number 1
    foreach port $ports {
        lassign [dict get $ends $port] x high
        box values [expr {$x - 30}] [expr {$high - 30}] [expr {$x + 30}] [expr {$high + 30}]
        label $port c m3
        select area label
        port make $number
        select clear
        incr number
    }
    return $ends
}

# Flatten the drawing into the cell and write it. The thick oxide that
# Magic writes reaches 0.27 um beyond the diffusion, so the drawing is
# moved that far in from the origin. Return the shift and the size.
proc rows::write {draw cell output} {
    load $draw
    select top cell
    flatten $cell
    load $cell
    select top cell
    units internal
    lassign [box values] oldLeft oldBottom
    select area
    move to 54 54
    select clear
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    file mkdir [file dirname $output]
    gds write $output
    fix_dates $output
    return [list [expr {54 - $oldLeft}] [expr {54 - $oldBottom}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Fix the dates in a GDS file, so that equal inputs give equal files.
proc rows::fix_dates {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set stamp [binary format S12 {2000 1 1 0 0 0 2000 1 1 0 0 0}]
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Su length
        binary scan $data @[expr {$offset + 2}]Su kind
        if {$length < 4} {
            break
        }

        # BGNLIB and BGNSTR dates
        if {($kind == 0x0102 || $kind == 0x0502) && $length == 28} {
            set data [string replace $data [expr {$offset + 4}] [expr {$offset + 27}] $stamp]
        }
        incr offset $length
    }
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

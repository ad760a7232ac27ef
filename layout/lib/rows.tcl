# Matched rows

namespace eval rows {
    variable cells {}
    variable channels {}
    variable order {}
    variable slots {}
    variable dry 0

    # nets with free neighbour tracks, and the free columns on each side of
    # their trunks
    variable critical {}
    variable guard 1

    # ports whose trunks take the leftmost or rightmost free column
    variable sides {}

    # supply nets whose Metal3 trunks are drawn over their own column and
    # the spread columns on each side of it, for less drop along the trunk
    variable power {}
    variable spread 1

    # dimensions in 5 nm units
    variable pitch 120
    # least gap between the ends of two wires on one track
    variable trackgap 180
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

# Pad a row with dummies, unless it is bare
proc rows::row_items {devices names rail wells {bare 0}} {
    set items {}
    foreach name $names {
        if {$name eq "TAP"} {
            lappend items [list TAP {}]
            continue
        }
        lappend items [list $name [dict get $devices $name]]
    }
    if {![llength $items] || $bare} {
        return $items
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
proc rows::row_layout {devices names rail wells {bare 0}} {
    variable gap
    variable wellgap
    variable wellmargin
    variable tiemargin
    variable band
    set items [row_items $devices $names $rail $wells $bare]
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

# Draw a laid-out row. A flipped row is mirrored top to bottom, so that
# its source and drain stubs go down to the channel below it and its
# gates up to the channel above.
proc rows::draw_row {row x0 y0 keys {flipped 0}} {
    variable gap
    variable tiemargin
    variable band
    variable dry
    lassign $keys sdKey gateKey
    set margin [dict get $row margin]
    set base [expr {$y0 + $margin}]
    set left [expr {$x0 + $margin}]
    set cells [dict get $row cells]
    set items [dict get $row items]
    set gateStraps {}
    foreach item $items {
        lassign $item name spec cell dx dy
        set x [expr {$left + $dx}]
        set y [expr {$base + $dy}]
        if {$name eq "TAP"} {
            if {$flipped} {
                set tie [tap [dict get $row type] $x [expr {$base + 36}] [expr {$base + $cells - 74}]]
                lset tie 1 [expr {$base + 46}]
            } else {
                set tie [tap [dict get $row type] $x [expr {$base + 74}] [expr {$base + $cells - 36}]]
            }
            connect $sdKey [dict get $row rail] {*}$tie [expr {$flipped ? "above" : "below"}]
            lappend gateStraps {}
            continue
        }

        # The origin of a flipped cell sits where the mirror image of the
        # upright one puts it, and a child y maps to origin - y.
        if {$flipped} {
            set y [expr {2 * $base + $cells - $y}]
        }
        if {!$dry} {
            box values $x $y $x $y
            if {$flipped} {
                getcell [dict get $cell name] v child 0 0 parent $x $y
            } else {
                getcell [dict get $cell name] child 0 0 parent $x $y
            }
        }

        # Put the drains inside when the stripes are odd in number, so that a
        # drain has the smaller diffusion and the shorter track.
        set stripes [llength [dict get $cell contacts]]
        set inside [expr {$stripes % 2}]
        set index 0
        foreach contact [dict get $cell contacts] {
            lassign $contact contactLeft contactBottom contactRight contactTop
            set net [dict get $spec [expr {($index + $inside) % 2 ? "s" : "d"}]]
            set end [expr {$flipped ? $y - $contactTop + 10 : $y + $contactTop - 10}]
            connect $sdKey $net [expr {$x + ($contactLeft + $contactRight) / 2}] $end [expr {$flipped ? "above" : "below"}]
            incr index
        }
        set gates [dict get $cell gates]
        lassign [lindex $gates 0] gateLeft gateBottom
        lassign [lindex $gates end] - - gateRight gateTop
        if {$flipped} {
            lassign [list [expr {$y - $gateTop}] [expr {$y - $gateBottom}]] strapBottom strapTop
        } else {
            lassign [list [expr {$y + $gateBottom}] [expr {$y + $gateTop}]] strapBottom strapTop
        }
        lappend gateStraps [list [dict get $spec g] [expr {$x + $gateLeft}] $strapBottom \
            [expr {$x + $gateRight}] $strapTop [lindex $gates [expr {[llength $gates] / 2}]] $x $y $dx]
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
            set end [expr {$flipped ? $y - $gateTop + 10 : $y + $gateTop - 10}]
            connect $gateKey $net [expr {$x + ($gateLeft + $gateRight) / 2}] $end [expr {$flipped ? "below" : "above"}]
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
        set end [expr {$flipped ? $strapBottom + 10 : $strapTop - 10}]
        connect $gateKey $net [expr {($strapRight + $nextLeft) / 2}] $end [expr {$flipped ? "below" : "above"}]
    }

    # tie own wells to bulk
    foreach segment [dict get $row segments] {
        lassign $segment net wellStart wellEnd
        set inner [list [expr {$left + $wellStart - $tiemargin}] [expr {$base - $tiemargin}] \
            [expr {$left + $wellEnd + $tiemargin}] [expr {$y0 + [dict get $row height] - $band}]]
        set tie [well_tie $inner]
        set end [expr {$flipped ? [lindex $inner 1] + 20 : [lindex $inner 3] - 20}]
        connect $sdKey $net $tie $end [expr {$flipped ? "above" : "below"}]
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
            lappend rowlist [row_layout $devices $names [dict get $group rail] [dict get $group wells] \
                [bare $group [llength $rowlist]]]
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
    }

    # Order the channels from the top. A flipped row faces its gate channel
    # up and its source and drain channel down, and two neighbouring rows
    # share the channel of the same kind between them.
    set flips {}
    foreach group $groups {
        if {[dict exists $group flip]} {
            lappend flips {*}[dict get $group flip]
        }
    }
    set sequence {}
    set keys {}
    set below ""
    for {set r 0} {$r < $count} {incr r} {
        set flipped [expr {$r in $flips}]
        set aboveKind [expr {$flipped ? "g" : "sd"}]
        set belowKind [expr {$flipped ? "sd" : "g"}]
        if {$below ne "" && [lindex $below 0] eq $aboveKind} {
            set aboveKey [lindex $below 1]
        } else {
            set aboveKey "$tier $r $aboveKind"
            lappend sequence [list channel $aboveKey]
        }
        lappend sequence [list row $r]
        set belowKey "$tier $r $belowKind"
        lappend sequence [list channel $belowKey]
        set below [list $belowKind $belowKey]
        lappend keys [expr {$flipped ? [list $belowKey $aboveKey] : [list $aboveKey $belowKey]}]
    }
    foreach element $sequence {
        if {[lindex $element 0] eq "channel"} {
            lappend order [lindex $element 1]
        }
    }

    # stack channels and rows
    set inner [expr {$top - $band}]
    set y [expr {$inner - $ringmargin}]
    set tracks {}
    set rowtops {}
    set previous ""
    set index 0
    foreach element $sequence {
        lassign $element kind what
        incr index
        if {$kind eq "channel"} {
            set used [place_tracks tracks $what $y]
            set space [expr {[lindex $sequence $index 0] eq "row" ? $rowgap : $gap}]
            set y [expr {$y - $used * $pitch - $space}]
            continue
        }
        set rowtop $y
        if {$own} {
            set limit [expr {$previous eq "" ? $inner - $wellring : $previous - $wellring}]
            set rowtop [expr {min($rowtop, $limit)}]
        }
        lappend rowtops $rowtop
        set y [expr {$rowtop - [lindex $heights $what] - $rowgap}]
        set previous [expr {$rowtop - [lindex $heights $what]}]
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
        # align rows in the ring
        set align [expr {[dict exists $group align] ? [dict get $group align] : "centre"}]
        foreach row $rowlist {
            switch $align {
                left { set rowLeft $left }
                right { set rowLeft [expr {$left + $width - [dict get $row width]}] }
                default { set rowLeft [expr {$left + ($width - [dict get $row width]) / 2}] }
            }
            set rowtop [lindex $rowtops $r]
            set rowBottom [expr {$rowtop - [lindex $heights $r]}]
            if {[dict exists $group valign] && [dict get $group valign] eq "top"} {
                set rowBottom [expr {$rowtop - [dict get $row height]}]
            }
            draw_row $row $rowLeft $rowBottom [lindex $keys $r] [expr {$r in $flips}]
            incr r
        }
        set ringbox [list [expr {$x + $band}] $bottom [expr {$left + $width + $margin}] $inner]
        set sides [group_ring $group $ringbox]

        # tap ring to rail
        set done {}
        foreach pair $keys {
            set key [lindex $pair 0]
            if {$key ni $done} {
                connect $key [dict get $group rail] [lindex $sides 0]
                lappend done $key
            }
        }
        set x [expr {$left + $width + $margin + $band + [spacing $groups $index]}]
        incr index
    }
    return [list $tracks [expr {$bottom - $band}]]
}

# Test for a bare row
proc rows::bare {group r} {
    expr {[dict exists $group bare] && $r in [dict get $group bare]}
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
        set r 0
        foreach names [dict get $group rows] {
            set row [row_layout $devices $names [dict get $group rail] [dict get $group wells] [bare $group $r]]
            set width [expr {max($width, [dict get $row width])}]
            incr r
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

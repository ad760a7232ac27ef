# Channel routing

# Draw a via centred on a point. The Metal2 and Metal3 pads are only as
# wide as a wire, because Metal2 runs across and Metal3 up and down.
proc rows::via {kind x y} {
    variable wire
    set half 20
    set land 30
    set thin [expr {$wire / 2}]
    if {$kind eq "via1"} {
        paint_box m1 [expr {$x - $land}] [expr {$y - $land}] [expr {$x + $land}] [expr {$y + $land}]
        paint_box m2 [expr {$x - $land}] [expr {$y - $thin}] [expr {$x + $land}] [expr {$y + $thin}]
    } else {
        paint_box m2 [expr {$x - $land}] [expr {$y - $thin}] [expr {$x + $land}] [expr {$y + $thin}]
        paint_box m3 [expr {$x - $thin}] [expr {$y - $land}] [expr {$x + $thin}] [expr {$y + $land}]
    }
    paint_box $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Record a channel connection
proc rows::connect {channel net x {from {}} {side {}}} {
    variable channels
    dict lappend channels $channel [list $net $x $from $side]
}

# Place the channel tracks
proc rows::place_tracks {name key top} {
    variable slots
    variable pitch
    upvar $name tracks
    set count 0
    if {[dict exists $slots $key]} {
        dict for {net slot} [dict get $slots $key] {
            dict set tracks $key $net [expr {$top - $pitch / 2 - $slot * $pitch}]
            set count [expr {max($count, $slot + 1)}]
        }
    }
    return $count
}

# List a column and its neighbours
proc rows::neighbours {x wide pitch} {
    variable guard
    variable spread
    switch $wide {
        0 { set count 0 }
        power { set count $spread }
        default { set count $guard }
    }
    set near {}
    for {set k -$count} {$k <= $count} {incr k} {
        lappend near [expr {$x + $k * $pitch}]
    }
    return $near
}

# Classify a net's trunk
proc rows::trunk_kind {net} {
    variable critical
    variable power
    if {$net in $critical} {
        return 1
    }
    if {$net in $power} {
        return power
    }
    return 0
}

# Pick a trunk column
proc rows::column {columns used spans low high wide pitch {side {}}} {
    set extent {}
    foreach span $spans {
        lassign $span rank x key
        if {[dict exists $extent $key]} {
            lassign [dict get $extent $key] lower upper
            dict set extent $key [list [expr {min($lower, $x)}] [expr {max($upper, $x)}]]
        } else {
            dict set extent $key [list $x $x]
        }
    }
    set best ""
    foreach x $columns {
        set free 1
        set near [neighbours $x $wide $pitch]
        foreach other $near {
            if {![dict exists $used $other]} {
                continue
            }
            foreach span [dict get $used $other] {
                lassign $span lower upper
                if {$low <= $upper && $high >= $lower} {
                    set free 0
                    break
                }
            }
        }
        if {!$free} {
            continue
        }
        set cost 0
        dict for {key range} $extent {
            lassign $range lower upper
            set cost [expr {$cost + max(0, $lower - $x) + max(0, $x - $upper)}]
        }
        switch $side {
            left { set cost $x }
            right { set cost [expr {-$x}] }
        }
        if {$best eq "" || $cost < $least} {
            set best $x
            set least $cost
        }
    }
    if {$best eq ""} {
        error "no free Metal3 column for a trunk between channels $low and $high"
    }
    return $best
}

# Track and its guard tracks
proc rows::near_slots {slot wide} {
    expr {$wide ? [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] : [list $slot]}
}

# Test a track slot
proc rows::slot_free {ends slot start wide} {
    variable trackgap
    foreach other [near_slots $slot $wide] {
        if {$other >= 0 && $other < [llength $ends] && [lindex $ends $other] + $trackgap > $start} {
            return 0
        }
    }
    return 1
}

# Plan trunks and tracks
proc rows::plan_routes {ports x1 x2} {
    variable channels
    variable order
    variable slots
    variable pitch

    # number the channels
    set rank {}
    set index 0
    foreach key $order {
        dict set rank $key $index
        incr index
    }
    set spans {}
    dict for {key connections} $channels {
        foreach connection $connections {
            lassign $connection net x
            dict lappend spans $net [list [dict get $rank $key] $x $key]
        }
    }

    # Give every net on more than one channel a Metal3 trunk. Port trunks run
    # up to the top edge for the routing above the cell.
    set columns {}
    set used {}
    for {set x [expr {$x1 + 120}]} {$x <= $x2 - 120} {incr x $pitch} {
        lappend columns $x
        dict set used $x {}
    }
    set reach {}
    dict for {net netSpans} $spans {
        set ranks [lmap span $netSpans {lindex $span 0}]
        set low [expr {$net in $ports ? -1 : [tcl::mathfunc::min {*}$ranks]}]
        dict set reach $net [list $low [tcl::mathfunc::max {*}$ranks]]
    }
    set nets [lsort -command [list apply {{reach a b} {
        lassign [dict get $reach $a] aLow aHigh
        lassign [dict get $reach $b] bLow bHigh
        expr {$aHigh - $aLow == $bHigh - $bLow ? [string compare $a $b] : ($bHigh - $bLow) - ($aHigh - $aLow)}}} $reach] \
        [dict keys $spans]]

    variable critical
    variable sides
    variable power
    set first [concat $critical $power [dict keys $sides]]
    set nets [concat [lmap net $first {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
    set trunks {}
    foreach net $nets {
        lassign [dict get $reach $net] low high
        if {$low == $high} {
            continue
        }
        set wide [trunk_kind $net]
        set side [expr {[dict exists $sides $net] ? [dict get $sides $net] : ""}]
        set x [column $columns $used [dict get $spans $net] $low $high $wide $pitch $side]
        set near [neighbours $x $wide $pitch]
        foreach other $near {
            if {[dict exists $used $other]} {
                dict lappend used $other [list $low $high]
            }
        }
        dict set trunks $net $x
    }

    # pack tracks from the left
    set slots {}
    foreach key $order {
        if {![dict exists $channels $key]} {
            continue
        }
        set extent {}
        foreach connection [dict get $channels $key] {
            lassign $connection net x
            dict lappend extent $net $x
        }
        set intervals {}
        dict for {net positions} $extent {
            if {[dict exists $trunks $net]} {
                lappend positions [dict get $trunks $net]
            }
            lappend intervals [list $net [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions]]
        }
        set faces [lsort -unique [lmap connection [dict get $channels $key] {lindex $connection 3}]]
        if {"above" in $faces && "below" in $faces} {
            dict set slots $key [pack_shared $key $intervals [dict get $channels $key]]
            continue
        }
        set ends {}
        foreach interval [lsort -integer -index 1 [lsort -index 0 $intervals]] {
            lassign $interval net left right
            set wide [expr {$net in $critical}]
            set slot 0
            while {![slot_free $ends $slot $left $wide]} {
                incr slot
            }
            foreach other [near_slots $slot $wide] {
                if {$other < 0} {
                    continue
                }
                while {[llength $ends] <= $other} {
                    lappend ends -1000000
                }
                lset ends $other [expr {max([lindex $ends $other], $right)}]
            }
            dict set slots $key $net $slot
        }
    }
    return $trunks
}

# Pack a channel that rows above and below share. A stub from above runs
# down past every track over its own, so a net whose stub from above lies
# near a stub from below of another net must take the higher track.
proc rows::pack_shared {key intervals connections} {
    variable critical
    variable trackgap
    set clearance 100
    set above {}
    set below {}
    foreach connection $connections {
        lassign $connection net x - side
        if {$side ne ""} {
            dict lappend $side $net $x
        }
    }
    set before {}
    foreach interval $intervals {
        dict set before [lindex $interval 0] {}
    }
    dict for {upper xs} $above {
        dict for {lower others} $below {
            if {$upper eq $lower} {
                continue
            }
            foreach x $xs {
                foreach other $others {
                    if {abs($x - $other) < $clearance} {
                        if {$lower in [dict get $before $upper]} {
                            error "channel $key: the stubs of $upper and $lower cross in both directions"
                        }
                        if {$upper ni [dict get $before $lower]} {
                            dict lappend before $lower $upper
                        }
                    }
                }
            }
        }
    }

    # Place nets in order of their left ends once every net that must lie
    # above them is placed, each on the highest free track below those.
    set occupied {}
    set slots {}
    set waiting [lsort -integer -index 1 [lsort -index 0 $intervals]]
    while {[llength $waiting]} {
        set pick -1
        set index 0
        foreach interval $waiting {
            set ready 1
            foreach upper [dict get $before [lindex $interval 0]] {
                if {![dict exists $slots $upper]} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set pick $index
                break
            }
            incr index
        }
        if {$pick < 0} {
            error "channel $key: the stubs of its nets cross in a cycle"
        }
        lassign [lindex $waiting $pick] net left right
        set waiting [lreplace $waiting $pick $pick]
        set wide [expr {$net in $critical}]
        set slot 0
        foreach upper [dict get $before $net] {
            set slot [expr {max($slot, [dict get $slots $upper] + 1)}]
        }
        while 1 {
            set free 1
            set near [near_slots $slot $wide]
            foreach other $near {
                if {![dict exists $occupied $other]} {
                    continue
                }
                foreach span [dict get $occupied $other] {
                    lassign $span spanLeft spanRight
                    if {$left < $spanRight + $trackgap && $spanLeft < $right + $trackgap} {
                        set free 0
                    }
                }
            }
            if {$free} {
                break
            }
            incr slot
        }
        foreach other $near {
            if {$other >= 0} {
                dict lappend occupied $other [list $left $right]
            }
        }
        dict set slots $net $slot
    }
    return $slots
}

# Draw stubs, tracks and trunks
proc rows::route {tracks trunks ports} {
    variable channels
    variable stub
    variable wire
    variable wellmargin
    variable power
    variable spread
    variable pitch
    set wide [expr {$stub / 2}]
    set half [expr {$wire / 2}]

    # stubs to tracks
    set extent {}
    foreach key [lsort [dict keys $channels]] {
        foreach connection [dict get $channels $key] {
            lassign $connection net x from
            set y [dict get $tracks $key $net]
            if {$from ne ""} {
                paint_box m1 [expr {$x - $wide}] [expr {min($from, $y - 30)}] \
                    [expr {$x + $wide}] [expr {max($from, $y + 30)}]
            }
            via via1 $x $y
            dict lappend extent [list $key $net] $x
        }
    }

    # tracks over connections
    set levels {}
    dict for {pair positions} $extent {
        lassign $pair key net
        set y [dict get $tracks $key $net]
        if {[dict exists $trunks $net]} {
            set x [dict get $trunks $net]
            lappend positions $x
            via via2 $x $y
            dict lappend levels $net $y
        }
        set left [tcl::mathfunc::min {*}$positions]
        set right [tcl::mathfunc::max {*}$positions]
        if {$right - $left < 90} {
            set right [expr {$left + 90}]
        }
        paint_box m2 [expr {$left - 30}] [expr {$y - $half}] [expr {$right + 30}] [expr {$y + $half}]
    }

    # trunks between end tracks
    set ends {}
    dict for {net x} $trunks {
        set heights [dict get $levels $net]
        set low [tcl::mathfunc::min {*}$heights]
        set high [expr {$net in $ports ? $wellmargin - 30 : max([tcl::mathfunc::max {*}$heights], $low + 100)}]
        set reach [expr {$net in $power ? $half + $spread * $pitch : $half}]
        paint_box m3 [expr {$x - $reach}] [expr {$low - 30}] [expr {$x + $reach}] [expr {$high + 30}]
        dict set ends $net [list $x $high $low]
    }
    return $ends
}

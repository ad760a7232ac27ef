# Tap rings and wells

# Draw a contact line
proc rows::contact_line {contact x1 y1 x2 y2} {
    variable cut
    set half [expr {$cut / 2}]
    set step 80
    set length [expr {max($x2 - $x1, $y2 - $y1)}]
    set count [expr {($length - $cut) / $step + 1}]
    set start [expr {($length - ($count - 1) * $step) / 2}]

    # Paint the squares one by one, because Magic cuts a long contact strip
    # slowly.
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {$start + $i * $step}]
        if {$x2 > $x1} {
            set x [expr {$x1 + $offset}]
            set y $y1
        } else {
            set x $x1
            set y [expr {$y1 + $offset}]
        }
        paint_box $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Draw a tap ring
proc rows::ring {inner diffusion contact sides metal {bands {left right bottom top}}} {
    variable band
    variable cut
    variable stub
    lassign $inner x1 y1 x2 y2
    set outerLeft [expr {$x1 - $band}]
    set outerBottom [expr {$y1 - $band}]
    set outerRight [expr {$x2 + $band}]
    set outerTop [expr {$y2 + $band}]
    foreach side $bands {
        switch $side {
            left { paint_box $diffusion $outerLeft $outerBottom $x1 $outerTop }
            right { paint_box $diffusion $x2 $outerBottom $outerRight $outerTop }
            bottom { paint_box $diffusion $outerLeft $outerBottom $outerRight $y1 }
            top { paint_box $diffusion $outerLeft $y2 $outerRight $outerTop }
        }
    }
    set half [expr {$cut / 2}]
    set wide [expr {$stub / 2}]
    set left [expr {($outerLeft + $x1) / 2}]
    set right [expr {($outerRight + $x2) / 2}]
    set bottom [expr {($outerBottom + $y1) / 2}]
    set top [expr {($outerTop + $y2) / 2}]

    # Hold the contacts back from the corners, where two lines would
    # otherwise meet closer than the contact spacing.
    set contactLeft [expr {$x1 + $cut}]
    set contactRight [expr {$x2 - $cut}]
    set contactBottom [expr {$y1 + $cut}]
    set contactTop [expr {$y2 - $cut}]
    foreach side $sides {
        switch $side {
            left { contact_line $contact $left $contactBottom $left $contactTop }
            right { contact_line $contact $right $contactBottom $right $contactTop }
            bottom { contact_line $contact $contactLeft $bottom $contactRight $bottom }
            top { contact_line $contact $contactLeft $top $contactRight $top }
        }
    }

    # Metal1 over contacts or ring
    if {$metal} {
        set metalBottom [expr {$bottom - $wide}]
        set metalTop [expr {$top + $wide}]
        set metalLeft [expr {$left - $wide}]
        set metalRight [expr {$right + $wide}]
    } else {
        set metalBottom [expr {$y1 - 10}]
        set metalTop [expr {$y2 + 10}]
        set metalLeft [expr {$x1 - 10}]
        set metalRight [expr {$x2 + 10}]
    }
    foreach side $sides {
        switch $side {
            left { paint_box m1 [expr {$left - $wide}] $metalBottom [expr {$left + $wide}] $metalTop }
            right { paint_box m1 [expr {$right - $wide}] $metalBottom [expr {$right + $wide}] $metalTop }
            bottom { paint_box m1 $metalLeft [expr {$bottom - $wide}] $metalRight [expr {$bottom + $wide}] }
            top { paint_box m1 $metalLeft [expr {$top - $wide}] $metalRight [expr {$top + $wide}] }
        }
    }
    return [list $left $right $bottom $top]
}

# Draw a tap inside a row and return its terminal
proc rows::tap {type x y1 y2} {
    variable band
    variable stub
    variable cut
    set middle [expr {$x + $band / 2}]
    set wide [expr {$stub / 2}]
    set diffusion [expr {$type eq "nmos" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$type eq "nmos" ? "hvpsc" : "hvnsc"}]
    paint_box $diffusion $x $y1 [expr {$x + $band}] $y2
    contact_line $contact $middle [expr {$y1 + $cut}] $middle [expr {$y2 - $cut}]
    paint_box m1 [expr {$middle - $wide}] $y1 [expr {$middle + $wide}] $y2
    return [list $middle [expr {$y2 - 10}]]
}

# Tie an own well to its bulk
proc rows::well_tie {inner} {
    variable band
    variable wellmargin
    lassign $inner innerLeft innerBottom innerRight innerTop
    paint_box nwell [expr {$innerLeft - $band - $wellmargin}] [expr {$innerBottom - $band - $wellmargin}] \
        [expr {$innerRight + $band + $wellmargin}] [expr {$innerTop + $band + $wellmargin}]

    # The tie has contacts on its sides only, so a wide well drops the top
    # and bottom bands, which would reach over 6 um past a contact (LU.d).
    set bands {left right bottom top}
    if {$innerRight - $innerLeft > 2200} {
        set bands {left right}
    }
    return [lindex [ring $inner hvnsd hvnsc {left right} 0 $bands] 0]
}

# Ring a group and well a PMOS group
proc rows::group_ring {group ringbox} {
    variable band
    variable wellmargin
    if {[dict get $group type] eq "nmos"} {
        return [ring $ringbox hvpsd hvpsc {left right bottom top} 1]
    }
    set sides [ring $ringbox hvnsd hvnsc {left right bottom top} 1]
    lassign $ringbox ringLeft ringBottom ringRight ringTop
    set wellLeft [expr {$ringLeft - $band - $wellmargin}]
    set wellBottom [expr {$ringBottom - $band - $wellmargin}]
    set wellRight [expr {$ringRight + $band + $wellmargin}]
    set wellTop [expr {$ringTop + $band + $wellmargin}]

    # frame well around own wells
    if {[dict get $group wells] eq "own"} {
        paint_box nwell $wellLeft $wellBottom [expr {$ringLeft + $wellmargin}] $wellTop
        paint_box nwell [expr {$ringRight - $wellmargin}] $wellBottom $wellRight $wellTop
        paint_box nwell $wellLeft $wellBottom $wellRight [expr {$ringBottom + $wellmargin}]
        paint_box nwell $wellLeft [expr {$ringTop - $wellmargin}] $wellRight $wellTop
    } else {
        paint_box nwell $wellLeft $wellBottom $wellRight $wellTop
    }
    return $sides
}

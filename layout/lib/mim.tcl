# MIM capacitor and its via stacks

namespace eval mim {}

# Paint one rectangle in internal units
proc mim::paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Stack vias from a Metal3 trunk up to Metal5, or to TopMetal1
proc mim::stack {x y top} {
    paint_box m3 [expr {$x - 20}] [expr {$y - 80}] [expr {$x + 20}] [expr {$y + 80}]
    paint_box m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via3 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint_box m5 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_box via4 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    if {$top eq "m6"} {
        paint_box m5 [expr {$x - 82}] [expr {$y - 82}] [expr {$x + 82}] [expr {$y + 82}]
        paint_box via5 [expr {$x - 62}] [expr {$y - 62}] [expr {$x + 62}] [expr {$y + 62}]
        paint_box m6 [expr {$x - 164}] [expr {$y - 164}] [expr {$x + 164}] [expr {$y + 164}]
    }
}

# Draw a cap_cmim below the top edge between the trunks of its two nets
# and wire the top plate (TopMetal1) and the bottom plate (Metal5) to them
proc mim::build {spec ends left right} {
    set name [magic::gencell_makecell sg13g2::cap_cmim w [dict get $spec w] l [dict get $spec l] \
        nx 1 ny 1 guard 0 doports 0]
    set width [dict get $spec w]
    set length [dict get $spec l]
    set halfx [expr {int(round(($width / 2.0 + 0.6) * 200))}]
    set halfy [expr {int(round(($length / 2.0 + 0.6) * 200))}]
    set innerx [expr {int(round($width / 2.0 * 200)) - 40}]
    set innery [expr {int(round($length / 2.0 * 200)) - 40}]
    lassign [dict get $ends [dict get $spec plus]] xplus top
    lassign [dict get $ends [dict get $spec minus]] xminus

    # Centre the cap between the trunks and keep it inside the cell
    set xc [expr {($xplus + $xminus) / 2}]
    set xc [expr {max($left + $halfx, min($right - $halfx, $xc))}]
    set yplus [expr {$top - 120}]
    set yminus [expr {$yplus - 300}]
    set yc [expr {$yminus - 200 - $halfy}]
    box values $xc $yc $xc $yc
    getcell $name child 0 0 parent $xc $yc

    # Top plate to the plus trunk on TopMetal1
    stack $xplus $yplus m6
    set xtab [expr {max($xc - $innerx + 164, min($xc + $innerx - 164, $xplus))}]
    paint_box m6 [expr {min($xplus, $xtab) - 164}] [expr {$yplus - 164}] \
        [expr {max($xplus, $xtab) + 164}] [expr {$yplus + 164}]
    paint_box m6 [expr {$xtab - 164}] [expr {$yc + $innery - 100}] [expr {$xtab + 164}] [expr {$yplus + 164}]

    # Bottom plate to the minus trunk on Metal5
    stack $xminus $yminus m5
    set xtab [expr {max($xc - $halfx + 50, min($xc + $halfx - 50, $xminus))}]
    paint_box m5 [expr {min($xminus, $xtab) - 50}] [expr {$yminus - 50}] \
        [expr {max($xminus, $xtab) + 50}] [expr {$yminus + 50}]
    paint_box m5 [expr {$xtab - 50}] [expr {$yc + $halfy - 10}] [expr {$xtab + 50}] [expr {$yminus + 50}]
    return [list [expr {$xc - $halfx}] [expr {$yc - $halfy}] [expr {$xc + $halfx}] [expr {$yc + $halfy}]]
}

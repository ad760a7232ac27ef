# MIM capacitor and its via stacks

namespace eval mim {}

# Paint one box
proc mim::paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Stack vias up from Metal3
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

# Draw and wire the MIM below the top of its trunks, centred between them
# or against the left or right side of the cell
proc mim::build {spec ends left right {side {}}} {
    set name [magic::gencell_makecell sg13g2::cap_cmim w [dict get $spec w] l [dict get $spec l] \
        nx 1 ny 1 guard 0 doports 0]
    set width [dict get $spec w]
    set length [dict get $spec l]
    set halfWidth [expr {int(round(($width / 2.0 + 0.6) * 200))}]
    set halfLength [expr {int(round(($length / 2.0 + 0.6) * 200))}]
    set innerHalfWidth [expr {int(round($width / 2.0 * 200)) - 40}]
    set innerHalfLength [expr {int(round($length / 2.0 * 200)) - 40}]
    lassign [dict get $ends [dict get $spec plus]] plusX top plusLow
    set trunk [dict exists $ends [dict get $spec minus]]
    set minusX $plusX
    if {$trunk} {
        lassign [dict get $ends [dict get $spec minus]] minusX minusTop minusLow
        set top [expr {min($top, $minusTop)}]
    }

    # Both stacks land on Metal3 that belongs to their nets, because above
    # a trunk's end its column may carry another net.
    if {$top - 200 < $plusLow - 30 || ($trunk && $top - 500 < $minusLow - 30)} {
        error "the trunks of [dict get $spec plus] and [dict get $spec minus] share too short a span for the MIM's vias"
    }

    # centre between the trunks or against a side
    set centreX [expr {($plusX + $minusX) / 2}]
    switch $side {
        left { set centreX [expr {$left + $halfWidth}] }
        right { set centreX [expr {$right - $halfWidth}] }
    }
    set centreX [expr {max($left + $halfWidth, min($right - $halfWidth, $centreX))}]
    set plusY [expr {$top - 120}]
    set minusY [expr {$plusY - 300}]
    set centreY [expr {$minusY - 200 - $halfLength}]
    box values $centreX $centreY $centreX $centreY
    getcell $name child 0 0 parent $centreX $centreY

    # top plate to plus trunk
    stack $plusX $plusY m6
    set tabX [expr {max($centreX - $innerHalfWidth + 164, min($centreX + $innerHalfWidth - 164, $plusX))}]
    paint_box m6 [expr {min($plusX, $tabX) - 164}] [expr {$plusY - 164}] \
        [expr {max($plusX, $tabX) + 164}] [expr {$plusY + 164}]
    paint_box m6 [expr {$tabX - 164}] [expr {$centreY + $innerHalfLength - 100}] [expr {$tabX + 164}] [expr {$plusY + 164}]

    # Leave the bottom plate to the caller when its net has no trunk
    if {!$trunk} {
        return [list [expr {$centreX - $halfWidth}] [expr {$centreY - $halfLength}] [expr {$centreX + $halfWidth}] [expr {$centreY + $halfLength}]]
    }

    # bottom plate to minus trunk
    stack $minusX $minusY m5
    set tabX [expr {max($centreX - $halfWidth + 50, min($centreX + $halfWidth - 50, $minusX))}]
    paint_box m5 [expr {min($minusX, $tabX) - 50}] [expr {$minusY - 50}] \
        [expr {max($minusX, $tabX) + 50}] [expr {$minusY + 50}]
    paint_box m5 [expr {$tabX - 50}] [expr {$centreY + $halfLength - 10}] [expr {$tabX + 50}] [expr {$minusY + 50}]
    return [list [expr {$centreX - $halfWidth}] [expr {$centreY - $halfLength}] [expr {$centreX + $halfWidth}] [expr {$centreY + $halfLength}]]
}

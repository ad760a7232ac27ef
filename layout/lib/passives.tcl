# MIM and rppd chain beside the rows

namespace eval passives {}

source [file join [file dirname [info script]] mim.tcl]
source [file join [file dirname [info script]] resistors.tcl]

# Draw every MIM over the rows and the rppd chain below them, and return
# the EXTBlock boxes of the chain. Sides names the MIMs that go against
# the left or right side of the cell.
proc passives::build {devices ends {sides {}}} {
    select top cell
    lassign [box values] left bottom right top
    select clear
    set mimbox {}
    set types {}
    foreach name [dict keys $devices] {
        set type [dict get $devices $name type]
        lappend types $type
        if {$type eq "cmim"} {
            set side [expr {[dict exists $sides $name] ? [dict get $sides $name] : ""}]
            set mimbox [mim::build [dict get $devices $name] $ends $left $right $side]
        }
    }
    if {"rppd" ni $types} {
        return {}
    }
    return [resistors::build $devices $ends $mimbox [list $left $bottom $right $top]]
}

# Write the cell as rows::write does, then add the EXTBlock that Magic
# leaves out of the GDS
proc passives::write {draw cell output extblock} {
    set result [rows::write $draw $cell $output]
    lassign $result shiftX shiftY
    set boxes [lmap area $extblock {
        lassign $area x1 y1 x2 y2
        list [expr {($x1 + $shiftX) * 5}] [expr {($y1 + $shiftY) * 5}] \
            [expr {($x2 + $shiftX) * 5}] [expr {($y2 + $shiftY) * 5}]
    }]
    if {[llength $boxes]} {
        resistors::add_gds_boxes $output $cell 111 0 $boxes
    }
    return $result
}

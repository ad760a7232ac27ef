# Sizes file reader

namespace eval sizes {}

# Read one cell's ports and devices from the sizes file named by the
# environment, or from build/sizes.tcl
proc sizes::read {cell} {
    global env
    set file build/sizes.tcl
    if {[info exists env(LAYOUT_SIZES)] && $env(LAYOUT_SIZES) ne ""} {
        set file $env(LAYOUT_SIZES)
    }
    set cells [apply {{file} {
        source $file
        return $cells
    }} $file]
    if {![dict exists $cells $cell]} {
        error "$file: no sizes of cell $cell"
    }
    list [dict get $cells $cell ports] [dict get $cells $cell devices]
}

# Return the GDS named by the environment, or build/gds/CELL.gds
proc sizes::output {cell} {
    global env
    if {[info exists env(LAYOUT_GDS)] && $env(LAYOUT_GDS) ne ""} {
        return $env(LAYOUT_GDS)
    }
    return build/gds/$cell.gds
}

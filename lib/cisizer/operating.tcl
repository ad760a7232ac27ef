# Operating point at every corner

namespace eval cisizer::operating {
    namespace path ::cisizer

    # fixed-point passes per node
    variable passes 6
}

# Return the drawn width and length of devices in parallel
proc cisizer::operating::aspect {devices names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [dict get $devices $name w]}]
    }
    list $width [dict get $devices [lindex $names 0] l]
}

# Clamp a bias or a length onto the swept grid. A value beyond the grid is
# read at its edge, because the figures change little there and the
# margins are judged on the node voltages, not on the table.
proc cisizer::operating::onto {grid value} {
    expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}
}

# Find V_GS and V_DS,sat
proc cisizer::operating::bias_of {table devices names current vsb vds} {
    lassign [aspect $devices $names] width length
    set length [onto [dict get $table lengths] $length]
    set vsb [onto [dict get $table vsbs] $vsb]
    set vds [onto [dict get $table vdss] $vds]
    set vgs [gmid::vgs_at_density $table $length $vsb [expr {$current / $width}] $vds]
    list $vgs [gmid::lookup $table vdsat_v $length $vsb $vgs $vds]
}

# Solve the diode V_GS
proc cisizer::operating::diode {table devices names current {vsb 0}} {
    variable passes
    set vgs [lindex [bias_of $table $devices $names $current $vsb 1.0] 0]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set vgs [lindex [bias_of $table $devices $names $current $vsb $vgs] 0]
    }
    return $vgs
}

# Solve the source node of a follower, with sign +1 for a PMOS and -1 for
# an NMOS. The body must sit at VDD or VSS, because V_SB is taken from the
# source alone.
proc cisizer::operating::follower {table devices names current gate sign vdd drain} {
    variable passes
    set source $gate
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$sign > 0} {
            set vsb [expr {$vdd - $source}]
            set vds [expr {$source - $drain}]
        } else {
            set vsb $source
            set vds [expr {$drain - $source}]
        }
        set vgs [lindex [bias_of $table $devices $names $current $vsb $vds] 0]
        set source [expr {$gate + $sign * $vgs}]
    }
    return $source
}

# Sweep corners and codes, with the margins of a cell's devices from the
# command prefix margins, called with spec, tables, devices, current and vdd
proc cisizer::operating::sweep {spec cornerTables devices codes margins} {
    set rows {}
    dict for {corner tables} $cornerTables {
        set vdd [dict get $spec corners $corner vdd_v]
        dict for {code current} $codes {
            if {[catch {{*}$margins $spec $tables $devices $current $vdd} found]} {
                return -code error "operating point at $corner, code $code, I0 $current uA: $found"
            }
            foreach row $found {
                lappend rows [dict merge $row [dict create corner $corner code $code]]
            }
        }
    }
    return $rows
}

# Sort rows by margin
proc cisizer::operating::tightest {rows count} {
    set sorted [lsort -increasing -command [list apply {{a b} {
        expr {[dict get $a margin] < [dict get $b margin] ? -1 :
              [dict get $a margin] > [dict get $b margin] ? 1 : 0}
    }}] $rows]
    lrange $sorted 0 [expr {$count - 1}]
}

proc cisizer::operating::row_line {row} {
    format "%-5s %-7s code %2d  V_DS %.3f V  V_DS,sat %.3f V  needs %.3f V  margin %+.3f V" \
        [dict get $row device] [dict get $row corner] [dict get $row code] [dict get $row vds] \
        [dict get $row vdsat] [dict get $row need] [dict get $row margin]
}

# Find the tightest miss
proc cisizer::operating::first_miss {rows} {
    foreach row [tightest $rows 1] {
        if {[dict get $row margin] < 0} {
            return $row
        }
    }
    return {}
}

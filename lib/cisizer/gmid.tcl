# gm/ID tables

namespace eval cisizer::gmid {
    namespace path ::cisizer

    variable columns {l_um vsb_v vds_v vgs_v id_w_ua_um gm_id_1_v gds_id_1_v gmb_gm cgg_w_ff_um vt_v vdsat_v}

    # key columns before V_GS
    variable keys 3

    # grid tolerance, V and um
    variable slack 1e-9

    # Interpolate gds/ID through its reciprocal, because gds/ID falls about
    # as 1/(V_A + V_DS) and its reciprocal is linear between two V_DS points.
    variable reciprocal {gds_id_1_v}
}

proc cisizer::gmid::fail {file line message} {
    return -code error "$file:$line: $message"
}

# Load and check a table
proc cisizer::gmid::load {file} {
    variable columns
    variable keys
    if {![file isfile $file] || ![file readable $file]} {
        return -code error "$file: table not found"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # header and column line
    if {[string index [lindex $lines 0] 0] ne "#"} {
        fail $file 1 "expected a comment line that names the table's origin"
    }
    set header [string range [lindex $lines 1] 2 end]
    if {[string range [lindex $lines 1] 0 1] ne "# " || [catch {dict size $header}]
            || ![dict exists $header rows] || ![string is integer -strict [dict get $header rows]]} {
        fail $file 2 "expected '# kit ... rows N', got '[lindex $lines 1]'"
    }
    if {[lindex $lines 2] ne $columns} {
        fail $file 3 "expected the column line '$columns'"
    }

    # group the rows
    set blocks {}
    set current ""
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail $file $number "expected [llength $columns] numbers, got '$line'"
        }
        foreach field $fields {
            if {![datafile::is_number $field]} {
                fail $file $number "'$field' is not a number"
            }
        }
        set key [lrange $fields 0 [expr {$keys - 1}]]
        if {$key eq $current} {
            set previous [lindex [dict get $blocks $key] end $keys]
            if {[lindex $fields $keys] <= $previous} {
                fail $file $number "V_GS [lindex $fields $keys] does not follow $previous"
            }
        } elseif {[dict exists $blocks $key]} {
            fail $file $number "the rows of L [lindex $key 0] V_SB [lindex $key 1] V_DS [lindex $key 2] are split"
        }
        set current $key
        dict lappend blocks $key $fields
    }
    set rows [expr {[llength $lines] - 3}]
    if {$rows != [dict get $header rows]} {
        fail $file [llength $lines] "$rows rows, the header declares [dict get $header rows]"
    }
    if {$rows == 0} {
        fail $file 3 "no rows"
    }

    # check the grid
    set lengths [lsort -real -unique [lmap key [dict keys $blocks] {lindex $key 0}]]
    set vsbs [lsort -real -unique [lmap key [dict keys $blocks] {lindex $key 1}]]
    set vdss [lsort -real -unique [lmap key [dict keys $blocks] {lindex $key 2}]]
    set vgs [lmap row [lindex [dict values $blocks] 0] {lindex $row $keys}]
    set data {}
    foreach length $lengths {
        foreach vsb $vsbs {
            foreach vds $vdss {
                set key [list $length $vsb $vds]
                if {![dict exists $blocks $key]} {
                    fail $file [llength $lines] "no rows at L $length V_SB $vsb V_DS $vds"
                }
                set block [dict get $blocks $key]
                if {[lmap row $block {lindex $row $keys}] ne $vgs} {
                    fail $file [llength $lines] "L $length V_SB $vsb V_DS $vds has another V_GS grid than the first block"
                }
                dict set data [lsearch -exact $lengths $length] [lsearch -exact $vsbs $vsb] \
                    [lsearch -exact $vdss $vds] $block
            }
        }
    }
    if {[dict size $blocks] != [llength $lengths] * [llength $vsbs] * [llength $vdss]} {
        fail $file [llength $lines] "L, V_SB and V_DS values are not written alike in every row"
    }
    dict create file $file header $header lengths $lengths vsbs $vsbs vdss $vdss vgs $vgs data $data
}

# Return the highest V_DS
proc cisizer::gmid::reference_vds {table} {
    lindex [dict get $table vdss] end
}

# Find a grid interval
proc cisizer::gmid::bracket {table what grid value unit} {
    variable slack
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {![datafile::is_number $value]} {
        return -code error "[dict get $table file]: $what '$value' is not a number"
    }
    if {$value < $low - $slack || $value > $high + $slack} {
        return -code error "[dict get $table file]: $what $value $unit is outside the swept $low to $high $unit"
    }
    if {[llength $grid] == 1} {
        return {0 0.0}
    }
    set index 0
    while {$index < [llength $grid] - 2 && $value > [lindex $grid $index+1]} {
        incr index
    }
    set left [lindex $grid $index]
    set right [lindex $grid $index+1]
    set weight [expr {min(1.0, max(0.0, ($value - $left) / double($right - $left)))}]
    list $index $weight
}

proc cisizer::gmid::column_index {table column} {
    variable columns
    variable keys
    set index [lsearch -exact $columns $column]
    if {$index <= $keys} {
        return -code error "[dict get $table file]: no column '$column', expected one of: [join [lrange $columns [expr {$keys + 1}] end] {, }]"
    }
    return $index
}

# Interpolate one column along V_GS
proc cisizer::gmid::curve {table column length vsb {vds ""}} {
    variable reciprocal
    if {$vds eq ""} {
        set vds [reference_vds $table]
    }
    set index [column_index $table $column]
    set axes {}
    foreach {name grid value unit} [list L lengths $length um V_SB vsbs $vsb V V_DS vdss $vds V] {
        lassign [bracket $table $name [dict get $table $grid] $value $unit] low weight
        set high [expr {min($low + 1, [llength [dict get $table $grid]] - 1)}]
        lappend axes [list $low $high $weight]
    }
    lassign $axes lengthAxis vsbAxis vdsAxis
    set data [dict get $table data]
    set count [llength [dict get $table vgs]]

    # weight the cell corners
    set corners {}
    foreach {pickLength pickVsb pickVds} {0 0 0  0 0 1  0 1 0  0 1 1  1 0 0  1 0 1  1 1 0  1 1 1} {
        set weight 1.0
        set place {}
        foreach axis [list $lengthAxis $vsbAxis $vdsAxis] pick [list $pickLength $pickVsb $pickVds] {
            lassign $axis low high fraction
            lappend place [expr {$pick ? $high : $low}]
            set weight [expr {$weight * ($pick ? $fraction : 1.0 - $fraction)}]
        }
        if {$weight > 0} {
            lappend corners [dict get $data {*}$place] $weight
        }
    }
    set invert [expr {$column in $reciprocal}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set sum 0.0
        foreach {block weight} $corners {
            set value [lindex $block $k $index]
            if {$invert} {
                set value [expr {1.0 / $value}]
            }
            set sum [expr {$sum + $weight * $value}]
        }
        lappend values [expr {$invert ? 1.0 / $sum : $sum}]
    }
    return $values
}

# Look up one column
proc cisizer::gmid::lookup {table column length vsb vgs {vds ""}} {
    set values [curve $table $column $length $vsb $vds]
    lassign [bracket $table V_GS [dict get $table vgs] $vgs V] k weight
    set next [expr {min($k + 1, [llength $values] - 1)}]
    expr {(1 - $weight) * [lindex $values $k] + $weight * [lindex $values $next]}
}

# Solve V_GS for gm/ID
proc cisizer::gmid::at_gm_id {table column length vsb target {vds ""}} {
    set ratios [curve $table gm_id_1_v $length $vsb $vds]
    set vgs [dict get $table vgs]
    for {set k [expr {[llength $vgs] - 1}]} {$k > 0} {incr k -1} {
        set upper [lindex $ratios $k]
        set lower [lindex $ratios $k-1]
        if {$upper <= $target && $target <= $lower} {
            set weight [expr {$lower == $upper ? 0.0 : ($lower - $target) / ($lower - $upper)}]
            set left [lindex $vgs $k-1]
            set point [expr {$left + $weight * ([lindex $vgs $k] - $left)}]
            return [list $point [lookup $table $column $length $vsb $point $vds]]
        }
        if {$lower < $upper} {
            break
        }
    }
    set top [tcl::mathfunc::max {*}[lrange $ratios $k end]]
    return -code error "[dict get $table file]: gm/ID $target 1/V is outside the swept [format %.4g [lindex $ratios end]] to [format %.4g $top] 1/V at L $length um V_SB $vsb V"
}

# Solve V_GS for I_D/W
proc cisizer::gmid::vgs_at_density {table length vsb density {vds ""}} {
    set densities [curve $table id_w_ua_um $length $vsb $vds]
    set vgs [dict get $table vgs]
    for {set k 1} {$k < [llength $vgs]} {incr k} {
        set lower [lindex $densities $k-1]
        set upper [lindex $densities $k]
        if {$lower <= $density && $density <= $upper} {
            set weight [expr {$upper == $lower ? 0.0 : ($density - $lower) / ($upper - $lower)}]
            set left [lindex $vgs $k-1]
            return [expr {$left + $weight * ([lindex $vgs $k] - $left)}]
        }
    }
    return -code error "[dict get $table file]: I_D/W $density uA/um is outside the swept [format %.4g [lindex $densities 0]] to [format %.4g [lindex $densities end]] uA/um at L $length um V_SB $vsb V"
}

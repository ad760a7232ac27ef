# Specification reader

namespace eval cisizer::spec {
    namespace path ::cisizer

    variable corner {dict {
        mos    {choice {tt ss ff sf fs}}
        vdd_v  supply
        temp_c {number degC -40 125}
        res    {choice {typ wcs bcs}}
        cap    {choice {typ wcs bcs}}
    }}

    variable row {dict {
        figure     word
        ?unit      word
        ?min       {number {} {} {}}
        ?max       {number {} {} {}}
        ?samples   {integer 1 1000}
        ?statistic {choice {3sigma worst mean}}
        ?codes     {list {integer 0 15}}
        ?stretch   {choice {true false}}
    }}

    variable schema [list \
        kit          kit \
        devices      {dict {nmos device pmos device cap device}} \
        vdd_v        supply \
        corners      [list table $corner] \
        vcm_v        {number V 0.5 2.5} \
        dac          {dict {
            bits      {integer 1 8}
            i_base_ua {number uA 0 {}}
            i_lsb_ua  {positive uA}
            reference word
        }} \
        i_s_ua       {number uA 0 {}} \
        rx_high_code_kohm {positive kOhm} \
        inductor     {dict {
            cap        device
            c_pf       {positive pF}
            drive_kohm {positive kOhm}
        }} \
        characterize {dict {
            lengths_um      {list length}
            width_um        {number um 0.3 10}
            vds_v           {list {number V 0.1 3.0}}
            vsb_nmos_v      {list {number V 0 2.0}}
            vsb_pmos_v      {list {number V 0 2.0}}
            vgs_step_mv     {number mV 5 100}
            fit_length_um   length
            fit_overdrive_v {pair {number V 0.05 2.0}}
        }} \
        rows         [list table $row] \
    ]
}

# Read and check a specification file, returning it as a dict
proc cisizer::spec::read {file} {
    variable schema
    set values [datafile::read $file [dict keys $schema]]
    set spec [check $file "" [list dict $schema] $values]
    cross_check $file $spec
    return $spec
}

proc cisizer::spec::fail {file path message} {
    if {$path eq ""} {
        return -code error "$file: $message"
    }
    return -code error "$file: $path: $message"
}

# Describe a value type for an error message
proc cisizer::spec::describe {type} {
    switch -- [lindex $type 0] {
        number {
            lassign $type - unit low high
            set text "a number"
            if {$unit ne ""} {
                append text " in $unit"
            }
            if {$low ne "" && $high ne ""} {
                append text " from $low to $high"
            } elseif {$low ne ""} {
                append text " of at least $low"
            }
            return $text
        }
        positive {
            return "a number in [lindex $type 1] above 0"
        }
        supply {
            return "a supply in V from [join $::cisizer::kit::hv_supply_v { to }] (the kit's hv range)"
        }
        length {
            return "a length in um from [join $::cisizer::kit::hv_length_um { to }]"
        }
        integer {
            return "a whole number from [lindex $type 1] to [lindex $type 2]"
        }
        word {
            return "a name of letters, digits and underscores"
        }
        choice {
            return "one of [join [lindex $type 1] {, }]"
        }
        kit {
            return "a kit installed under PDK_ROOT"
        }
        device {
            return "a device of the kit's ngspice models"
        }
        list {
            return "a list of [describe [lindex $type 1]], in increasing order"
        }
        pair {
            return "two values, low then high, each [describe [lindex $type 1]]"
        }
        dict - table {
            return "a list of keys and values"
        }
    }
}

# Check one value against its type, returning it in schema order
proc cisizer::spec::check {file path type value} {
    set expected "expected [describe $type], got '$value'"
    switch -- [lindex $type 0] {
        number - positive - supply - length {
            if {![datafile::is_number $value]} {
                fail $file $path $expected
            }
            switch -- [lindex $type 0] {
                number {
                    lassign $type - unit low high
                }
                positive {
                    set low 0
                    set high ""
                    if {$value <= 0} {
                        fail $file $path $expected
                    }
                }
                supply {
                    lassign $::cisizer::kit::hv_supply_v low high
                }
                length {
                    lassign $::cisizer::kit::hv_length_um low high
                }
            }
            if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
                fail $file $path $expected
            }
            return $value
        }
        integer {
            lassign $type - low high
            if {![regexp {^[0-9]+$} $value] || $value < $low || $value > $high} {
                fail $file $path $expected
            }
            return $value
        }
        word {
            if {![regexp {^[A-Za-z0-9_.]+$} $value]} {
                fail $file $path $expected
            }
            return $value
        }
        choice {
            if {$value ni [lindex $type 1]} {
                fail $file $path $expected
            }
            return $value
        }
        kit {
            if {![kit::installed $value]} {
                fail $file $path "'$value' is not installed under PDK_ROOT, expected [describe $type]"
            }
            return $value
        }
        device {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                fail $file $path $expected
            }
            return $value
        }
        list - pair {
            if {[catch {llength $value} count] || $count == 0} {
                fail $file $path $expected
            }
            if {[lindex $type 0] eq "pair" && $count != 2} {
                fail $file $path $expected
            }
            set items {}
            set index 0
            foreach item $value {
                set checked [check $file "$path\[$index\]" [lindex $type 1] $item]
                if {[llength $items] && $checked <= [lindex $items end]} {
                    fail $file $path $expected
                }
                lappend items $checked
                incr index
            }
            return $items
        }
        dict {
            if {[catch {dict size $value}]} {
                fail $file $path $expected
            }
            set fields {}
            set names {}
            foreach {field fieldType} [lindex $type 1] {
                set name [string trimleft $field ?]
                lappend names $name
                if {$path eq ""} {
                    set fieldPath $name
                } else {
                    set fieldPath $path.$name
                }
                if {[dict exists $value $name]} {
                    dict set fields $name \
                        [check $file $fieldPath $fieldType [dict get $value $name]]
                } elseif {[string index $field 0] ne "?"} {
                    return -code error "$file: missing key '$fieldPath', expected [describe $fieldType]"
                }
            }
            foreach name [dict keys $value] {
                if {$name ni $names} {
                    set prefix [expr {$path eq "" ? "" : "$path."}]
                    return -code error "$file: unknown key '$prefix$name', expected one of: [join $names {, }]"
                }
            }
            return $fields
        }
        table {
            if {[catch {dict size $value} count] || $count == 0} {
                fail $file $path $expected
            }
            set entries {}
            dict for {name entry} $value {
                if {![regexp {^[A-Za-z0-9_]+$} $name]} {
                    fail $file $path "entry name '$name' is not a name of letters, digits and underscores"
                }
                dict set entries $name [check $file $path.$name [lindex $type 1] $entry]
            }
            return $entries
        }
    }
    return -code error "unknown type [lindex $type 0]"
}

# Check the rules that join several keys
proc cisizer::spec::cross_check {file spec} {
    set kit [dict get $spec kit]
    set known [kit::subcircuits $kit]
    dict for {role device} [dict get $spec devices] {
        if {$device ni $known} {
            fail $file devices.$role "'$device' is not a subcircuit of kit $kit, expected [describe device]"
        }
    }
    if {[dict get $spec inductor cap] ne [dict get $spec devices cap]} {
        fail $file inductor.cap "expected the capacitor named in devices.cap, got '[dict get $spec inductor cap]'"
    }

    # corners
    if {![dict exists $spec corners tt]} {
        fail $file corners "expected a corner named tt, the nominal one"
    }
    set vdd [dict get $spec vdd_v]
    if {[dict get $spec corners tt vdd_v] != $vdd} {
        fail $file corners.tt.vdd_v "expected the nominal supply vdd_v $vdd, got '[dict get $spec corners tt vdd_v]'"
    }
    if {[dict get $spec vcm_v] >= $vdd} {
        fail $file vcm_v "expected a number below vdd_v $vdd, got '[dict get $spec vcm_v]'"
    }

    # characterization bias
    set characterize [dict get $spec characterize]
    set lowest [tcl::mathfunc::min {*}[lmap corner [dict values [dict get $spec corners]] {
        dict get $corner vdd_v
    }]]
    if {[lindex [dict get $characterize vds_v] end] >= $lowest} {
        fail $file characterize.vds_v "expected values below the lowest corner supply $lowest V, got '[dict get $characterize vds_v]'"
    }
    foreach key {vsb_nmos_v vsb_pmos_v} {
        if {[lindex [dict get $characterize $key] 0] != 0} {
            fail $file characterize.$key "expected a list that starts at 0, got '[dict get $characterize $key]'"
        }
    }
    set fitLength [dict get $characterize fit_length_um]
    if {[lsearch -real [dict get $characterize lengths_um] $fitLength] < 0} {
        fail $file characterize.fit_length_um "expected one of lengths_um, got '$fitLength'"
    }

    # rows
    dict for {name row} [dict get $spec rows] {
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail $file rows.$name "expected a min, a max or both"
        }
        if {[dict exists $row min] && [dict exists $row max]
                && [dict get $row min] > [dict get $row max]} {
            fail $file rows.$name "expected min at most max, got min [dict get $row min] and max [dict get $row max]"
        }
    }
}

# Write a specification in the form that spec::read takes
proc cisizer::spec::format {spec} {
    variable schema
    set width 0
    foreach key [dict keys $schema] {
        set width [expr {max($width, [string length $key])}]
    }
    set lines {}
    dict for {key value} $spec {
        set type [dict get $schema $key]
        switch -- [lindex $type 0] {
            dict {
                set text [block $value 1]
            }
            table {
                set inner {}
                dict for {name entry} $value {
                    lappend inner $name [list $entry]
                }
                set text [block $inner 1 1]
            }
            default {
                set text [list $value]
            }
        }
        lappend lines "[::format %-*s $width $key] $text"
    }
    return "[join $lines \n]\n"
}

# Format a key-value list as an indented block
proc cisizer::spec::block {pairs depth {raw 0}} {
    set width 0
    foreach key [dict keys $pairs] {
        set width [expr {max($width, [string length $key])}]
    }
    set pad [string repeat "    " $depth]
    set lines {}
    dict for {key value} $pairs {
        if {!$raw} {
            set value [list $value]
        }
        lappend lines "$pad[::format %-*s $width $key] $value"
    }
    return "\{\n[join $lines \n]\n[string repeat {    } [expr {$depth - 1}]]\}"
}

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
        ?cell      cell
    }}

    variable schema [list \
        kit          kit \
        devices      {dict {nmos device pmos device cap device}} \
        vdd_v        supply \
        cells        cells \
        corners      [list table $corner] \
        vcm_v        {number V 0.5 2.5} \
        dac          {dict {
            bits      {integer 1 8}
            i_base_ua {positive uA}
            i_lsb_ua  {positive uA}
            iref_ua   {positive uA}
            reference word
        }} \
        i_s_ua       {positive uA} \
        rx_high_code_kohm {positive kOhm} \
        feedforward  {dict {
            c_ff   {positive fF}
            r_kohm {positive kOhm}
        }} \
        buffer       {dict {
            ibuf_ua    {positive uA}
            unit_ua    {positive uA}
            bandwidths {table {dict {
                mhz     {positive MHz}
                load_pf {positive pF}
            }}}
        }} \
        inductor     {dict {
            cap        device
            c_pf       {positive pF}
            drive_kohm {positive kOhm}
        }} \
        characterize {dict {
            lengths_um      {list length}
            width_um        {positive um}
            vds_v           {list {number V 0.1 3.0}}
            vsb_nmos_v      {list {number V 0 2.0}}
            vsb_pmos_v      {list {number V 0 2.0}}
            vgs_step_mv     {number mV 5 100}
            fit_length_um   length
            fit_overdrive_v {pair {number V 0.05 2.0}}
        }} \
        rows         [list table $row] \
    ]

    # bits the block draws
    variable dac_bits 4

    # nominal corner, at the supply vdd_v
    variable typical {mos tt temp_c 27 res typ cap typ}

    # Benches of the block and the figures they print. The block's benches
    # are not written yet, so the figures are those of its lock, and the
    # bench named after the cell stands for its layout. The benches of
    # every other cell come from its cell module.
    variable block_benches {
        rx       ratio
        offset   vos_mv
        gain     alpha
        buffer   bw_mhz
        supply   idd_ua
        inductor phase_deg
        kick     ring_ratio
        cccfoa   area_um2
    }

    # tables already loaded, by file
    variable loaded {}
}

# Read a specification file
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

# Describe a value type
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
            return "a length in um above 0"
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
        cell {
            return "one of [join [concat cccfoa [cells::known]] {, }]"
        }
        cells {
            return "a list of cells, each one of [join [cells::known] {, }]"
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

# Check a value against its type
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
                    set low 0
                    set high ""
                    if {$value <= 0} {
                        fail $file $path $expected
                    }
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
        cell {
            if {$value ni [concat cccfoa [cells::known]]} {
                fail $file $path $expected
            }
            return $value
        }
        cells {
            if {[catch {llength $value} count] || $count == 0} {
                fail $file $path $expected
            }
            set seen {}
            foreach item $value {
                if {$item ni [cells::known]} {
                    fail $file $path "unknown cell '$item', expected one of: [join [cells::known] {, }]"
                }
                if {$item in $seen} {
                    fail $file $path "cell '$item' is given twice"
                }
                lappend seen $item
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
            keys $file $path $expected $value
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
            if {[keys $file $path $expected $value] == 0} {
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

# Refuse a value that is not a list of keys and values, or that gives a
# key twice, which a dict would silently keep as its last copy
proc cisizer::spec::keys {file path expected value} {
    if {[catch {llength $value} count] || $count % 2} {
        fail $file $path $expected
    }
    set seen {}
    foreach {name -} $value {
        if {[dict exists $seen $name]} {
            set prefix [expr {$path eq "" ? "" : "$path."}]
            return -code error "$file: key '$prefix$name' is given twice"
        }
        dict set seen $name 1
    }
    dict size $seen
}

# Check rules across keys
proc cisizer::spec::cross_check {file spec} {
    variable dac_bits
    variable typical
    set kit [dict get $spec kit]
    set known [kit::subcircuits $kit]
    dict for {role device} [dict get $spec devices] {
        if {$device ni $known} {
            fail $file devices.$role "'$device' is not a subcircuit of kit $kit, expected [describe device]"
        }
    }
    # lengths and width within the kit's hv ranges
    set ranges [kit::hv_ranges $kit]
    lassign [kit::length_range $kit both] low high
    set index 0
    foreach length [dict get $spec characterize lengths_um] {
        if {$length < $low - 1e-9 || $length > $high + 1e-9} {
            fail $file characterize.lengths_um\[$index\] "expected a length in um from $low to $high (the kit's hv range), got '$length'"
        }
        incr index
    }
    set length [dict get $spec characterize fit_length_um]
    if {$length < $low - 1e-9 || $length > $high + 1e-9} {
        fail $file characterize.fit_length_um "expected a length in um from $low to $high (the kit's hv range), got '$length'"
    }
    lassign [dict get $ranges width] low high
    set width [dict get $spec characterize width_um]
    if {$width < $low - 1e-9 || $width > $high + 1e-9} {
        fail $file characterize.width_um "expected a width in um from $low to $high (the kit's hv range), got '$width'"
    }

    if {[dict get $spec inductor cap] ne [dict get $spec devices cap]} {
        fail $file inductor.cap "expected the capacitor named in devices.cap, got '[dict get $spec inductor cap]'"
    }

    # DAC
    set bits [dict get $spec dac bits]
    if {$bits != $dac_bits} {
        fail $file dac.bits "expected $dac_bits, the bits of the DAC that the block draws, got '$bits'"
    }

    # corners
    if {![dict exists $spec corners tt]} {
        fail $file corners "expected a corner named tt, the nominal one"
    }
    set vdd [dict get $spec vdd_v]
    if {[dict get $spec corners tt vdd_v] != $vdd} {
        fail $file corners.tt.vdd_v "expected the nominal supply vdd_v $vdd, got '[dict get $spec corners tt vdd_v]'"
    }
    dict for {key want} $typical {
        set have [dict get $spec corners tt $key]
        if {![same $have $want]} {
            fail $file corners.tt.$key "expected $want, the typical setting, got '$have'"
        }
    }
    set earlier {}
    dict for {name setting} [dict get $spec corners] {
        dict for {other settings} $earlier {
            if {[same_corner $setting $settings]} {
                fail $file corners.$name "expected settings of its own, got those of corner $other"
            }
        }
        dict set earlier $name $setting
    }
    set vcm [dict get $spec vcm_v]
    if {$vcm >= $vdd} {
        fail $file vcm_v "expected a number below vdd_v $vdd, got '$vcm'"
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

    # keep VCM inside the NMOS V_SB sweep
    set highest [lindex [dict get $characterize vsb_nmos_v] end]
    if {$vcm > $highest} {
        fail $file vcm_v "expected at most $highest V, the highest characterize.vsb_nmos_v, because the quad's n half runs at V_SB = VCM, got '$vcm'"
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
        check_figure $file $name $row
    }
}

# Compare two settings
proc cisizer::spec::same {first second} {
    if {[datafile::is_number $first] && [datafile::is_number $second]} {
        return [expr {$first == $second}]
    }
    expr {$first eq $second}
}

proc cisizer::spec::same_list {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {![same $a $b]} {
            return 0
        }
    }
    return 1
}

proc cisizer::spec::same_corner {first second} {
    dict for {key value} $first {
        if {![same $value [dict get $second $key]]} {
            return 0
        }
    }
    return 1
}

# List a cell's benches and figures
proc cisizer::spec::benches {cell} {
    variable block_benches
    if {$cell eq "cccfoa"} {
        return $block_benches
    }
    cells::call $cell benches
}

# Check a row's figure
proc cisizer::spec::check_figure {file name row} {
    set cell [expr {[dict exists $row cell] ? [dict get $row cell] : "cccfoa"}]
    set benches [benches $cell]
    set figure [dict get $row figure]
    set path rows.$name.figure
    if {![regexp {^(\w+)\.(\w+)$} $figure -> bench printed] || ![dict exists $benches $bench]} {
        fail $file $path "expected BENCH.FIGURE with BENCH one of the $cell benches [join [dict keys $benches] {, }], got '$figure'"
    }
    if {$printed ni [dict get $benches $bench]} {
        fail $file $path "expected a figure that the $cell bench $bench prints ([join [dict get $benches $bench] {, }]), got '$figure'"
    }
}

# Check a specification against the tables and the process file in a
# folder, then against each cell's own needs, every cell of the
# specification by default. Characterize never calls this, because it
# writes the tables.
proc cisizer::spec::check_tables {spec file dir {cells ""}} {
    cover $spec $file $dir
    check_process $spec $file $dir
    if {$cells eq ""} {
        set cells [dict get $spec cells]
    }
    foreach cell $cells {
        cells::call $cell check_tables $spec $file $dir
    }
}

proc cisizer::spec::again {file dir} {
    return "; run 'bin/cisizer characterize -spec $file -out $dir' to sweep the tables again"
}

# Load a role's table at a corner
proc cisizer::spec::table {spec file dir role corner} {
    variable loaded
    set path [file join $dir [dict get $spec devices $role]_$corner.tbl]
    if {![file isfile $path]} {
        fail $file corners.$corner "expected the $role table $path, got no such file[again $file $dir]"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {![dict exists $loaded $path] || [lindex [dict get $loaded $path] 0] ne $stamp} {
        dict set loaded $path [list $stamp [gmid::load $path]]
    }
    lindex [dict get $loaded $path] 1
}

# Load the size step's inputs
proc cisizer::spec::inputs {spec dir} {
    variable loaded
    set files [list [file join $dir process.tcl]]
    foreach role {nmos pmos} {
        lappend files [file join $dir [dict get $spec devices $role]_tt.tbl]
    }
    set stamp [lmap path $files {list [file mtime $path] [file size $path]}]
    set key [list inputs {*}$files]
    if {![dict exists $loaded $key] || [lindex [dict get $loaded $key] 0] ne $stamp} {
        dict set loaded $key [list $stamp [size::inputs $spec $dir]]
    }
    lindex [dict get $loaded $key] 1
}

# Check the tables' grid
proc cisizer::spec::cover {spec file dir} {
    set bias [dict get $spec characterize]
    set step [expr {[dict get $bias vgs_step_mv] / 1000.0}]
    dict for {corner setting} [dict get $spec corners] {
        foreach role {nmos pmos} {
            set table [table $spec $file $dir $role $corner]
            set path [dict get $table file]
            set header [dict get $table header]

            # header
            foreach {key column want} [list \
                    kit kit [dict get $spec kit] \
                    devices.$role device [dict get $spec devices $role] \
                    corners.$corner corner $corner \
                    corners.$corner.mos mos [dict get $setting mos] \
                    corners.$corner.temp_c temp_c [dict get $setting temp_c] \
                    characterize.width_um width_um [dict get $bias width_um]] {
                set have [expr {[dict exists $header $column] ? [dict get $header $column] : "nothing"}]
                if {![same $have $want]} {
                    fail $file $key "expected $have as in $path, got '$want'[again $file $dir]"
                }
            }

            # L, V_SB and V_DS grid
            foreach {key grid} [list lengths_um lengths vsb_${role}_v vsbs vds_v vdss] {
                set swept [dict get $table $grid]
                set values [dict get $bias $key]
                foreach value $values {
                    if {[lsearch -real $swept $value] < 0} {
                        fail $file characterize.$key "expected values that $path holds ([join $swept {, }]), got '$values'[again $file $dir]"
                    }
                }
            }

            # V_GS sweep, from 0 to the corner supply
            set vgs [dict get $table vgs]
            set swept [expr {[llength $vgs] > 1 ? [lindex $vgs 1] - [lindex $vgs 0] : 0}]
            if {abs($swept - $step) > 1e-9} {
                fail $file characterize.vgs_step_mv "expected [::format %g [expr {$swept * 1000}]] as in $path, got '[dict get $bias vgs_step_mv]'[again $file $dir]"
            }
            set points [expr {int(floor([dict get $setting vdd_v] / $step + 1e-6)) + 1}]
            if {[llength $vgs] != $points} {
                fail $file corners.$corner.vdd_v "expected [::format %g [lindex $vgs end]] V, the end of the V_GS sweep in $path, got '[dict get $setting vdd_v]'[again $file $dir]"
            }
        }
    }
}

# Refuse a process file fitted at other settings, or without a device at tt
proc cisizer::spec::check_process {spec file dir} {
    set path [file join $dir process.tcl]
    if {![file isfile $path]} {
        fail $file characterize "expected the process file $path, got no such file[again $file $dir]"
    }
    set process [process::read $path]
    set bias [dict get $spec characterize]
    set fit [dict get $process fit]
    foreach {key column want} [list \
            characterize.width_um width_um [dict get $bias width_um] \
            characterize.vds_v vds_v [lindex [dict get $bias vds_v] end] \
            characterize.fit_length_um length_um [dict get $bias fit_length_um] \
            characterize.fit_overdrive_v overdrive_v [dict get $bias fit_overdrive_v]] {
        set have [expr {[dict exists $fit $column] ? [dict get $fit $column] : "nothing"}]
        if {![same_list $have $want]} {
            fail $file $key "expected $have as in $path, got '[dict get $bias [lindex [split $key .] 1]]'[again $file $dir]"
        }
    }
    if {![same [dict get $process kit] [dict get $spec kit]]} {
        fail $file kit "expected [dict get $process kit] as in $path, got '[dict get $spec kit]'[again $file $dir]"
    }
    foreach role {nmos pmos} {
        set device [dict get $spec devices $role]
        if {![dict exists $process devices $device tt]} {
            fail $file devices.$role "expected a device that $path fits at tt, got '$device'[again $file $dir]"
        }
    }
}

# Write a specification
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

# Format a key-value block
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

# Netlist step

namespace eval cisizer::netlist {
    namespace path ::cisizer

    variable models {nmos sg13_hv_nmos pmos sg13_hv_pmos cmim cap_cmim rppd rppd}
    variable keys {
        nmos {type d g s b w l ng group}
        pmos {type d g s b w l ng group}
        cmim {type plus minus w l group}
        rppd {type plus minus bulk w l group}
    }

    # rppd width and length from the kit's PCell limits
    variable resistor_min_um 0.5

    # The sizes file names no kit, so the devices above are this kit's and
    # their ranges come from its model header.
    variable kit ihp-sg13g2
}

proc cisizer::netlist::fail {file device message} {
    return -code error "$file: device $device: $message"
}

# Read named variables safely
proc cisizer::netlist::read_variables {file names {what "file"}} {
    if {![file isfile $file] || ![file readable $file]} {
        return -code error "$file: $what not found"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        return -code error "$file: $message"
    }
    set values {}
    foreach name $names {
        if {![$interp eval [list info exists $name]]} {
            interp delete $interp
            return -code error "$file: $name is not set"
        }
        lappend values [$interp eval [list set $name]]
    }
    interp delete $interp
    return $values
}

proc cisizer::netlist::check_device {file name spec} {
    variable models
    variable keys
    variable kit

    if {[catch {dict size $spec}]} {
        fail $file $name "is not a key-value list"
    }

    # type and keys
    if {![dict exists $spec type]} {
        fail $file $name "missing key 'type'"
    }
    set type [dict get $spec type]
    if {![dict exists $models $type]} {
        fail $file $name "type '$type' is not nmos, pmos, cmim or rppd"
    }
    set wanted [dict get $keys $type]
    foreach key $wanted {
        if {![dict exists $spec $key]} {
            fail $file $name "missing key '$key'"
        }
    }
    foreach key [dict keys $spec] {
        if {$key ni $wanted} {
            fail $file $name "unknown key '$key', expected one of: $wanted"
        }
    }

    # widths and lengths
    foreach key {w l} {
        set value [dict get $spec $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail $file $name "$key '$value' is not a positive number in um"
        }
    }
    if {$type eq "cmim"} {
        check_capacitor $file $name $spec
        return
    }
    if {$type eq "rppd"} {
        check_resistor $file $name $spec
        return
    }
    set fingers [dict get $spec ng]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        fail $file $name "ng '$fingers' is not a positive whole number"
    }

    # kit range, per finger
    lassign [dict get [kit::hv_ranges $kit] width] finger_min finger_max
    set finger [expr {[dict get $spec w] / $fingers}]
    if {$finger < $finger_min - 1e-9 || $finger > $finger_max + 1e-9} {
        fail $file $name "finger width [format %g $finger] um is outside [format %g $finger_min] to [format %g $finger_max] um"
    }
    lassign [kit::length_range $kit $type] length_min length_max
    set length [dict get $spec l]
    if {$length < $length_min - 1e-9 || $length > $length_max + 1e-9} {
        fail $file $name "l $length um is outside [format %g $length_min] to [format %g $length_max] um"
    }
}

# Check a MIM against the kit, which allows 5625 um2 at most (MIM.g) and
# sides from 1.14 um.
proc cisizer::netlist::check_capacitor {file name spec} {
    foreach key {w l} {
        set side [dict get $spec $key]
        if {$side < 1.14 - 1e-9} {
            fail $file $name "$key $side um is under the kit's 1.14 um"
        }
    }
    set area [expr {[dict get $spec w] * [dict get $spec l]}]
    if {$area > 5625 + 1e-6} {
        fail $file $name "area [format %g $area] um2 is over the kit's 5625 um2"
    }
}

# Check an rppd against its least width and length
proc cisizer::netlist::check_resistor {file name spec} {
    variable resistor_min_um
    foreach key {w l} {
        set value [dict get $spec $key]
        if {$value < $resistor_min_um - 1e-9} {
            fail $file $name "$key $value um is under the kit's $resistor_min_um um"
        }
    }
}

# Read one cell of a sizes file
proc cisizer::netlist::read_sizes {file cell} {
    lassign [read_variables $file cells "sizes file"] cells
    if {[catch {dict size $cells}]} {
        return -code error "$file: cells is not a list of cells"
    }
    if {![dict exists $cells $cell]} {
        return -code error "$file: no sizes of cell $cell, run bin/cisizer size"
    }
    set entry [dict get $cells $cell]
    if {[catch {dict size $entry}] || ![dict exists $entry ports] || ![dict exists $entry devices]} {
        return -code error "$file: cell $cell does not hold ports and devices"
    }
    set devices [dict get $entry devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        return -code error "$file: cell $cell: devices is not a list of devices"
    }
    dict for {name spec} $devices {
        check_device $file $name $spec
    }
    return [list [dict get $entry ports] $devices]
}

proc cisizer::netlist::device_line {name spec} {
    variable models
    set model [dict get $models [dict get $spec type]]
    if {[dict get $spec type] eq "cmim"} {
        return [format "X%s %s %s %s w=%gu l=%gu" $name [dict get $spec plus] \
            [dict get $spec minus] $model [dict get $spec w] [dict get $spec l]]
    }
    if {[dict get $spec type] eq "rppd"} {
        return [format "X%s %s %s %s %s w=%gu l=%gu b=0 m=1" $name [dict get $spec plus] \
            [dict get $spec minus] [dict get $spec bulk] $model [dict get $spec w] [dict get $spec l]]
    }
    set nets [lmap pin {d g s b} {dict get $spec $pin}]
    return [format "X%s %s %s w=%gu l=%gu ng=%d" $name [join $nets] $model \
        [dict get $spec w] [dict get $spec l] [dict get $spec ng]]
}

proc cisizer::netlist::lines {sizesFile cell} {
    lassign [read_sizes $sizesFile $cell] ports devices
    set source [characterize::spec_name $sizesFile]
    set lines [list "* $cell [cells::call $cell title]" \
        "* Generated by bin/cisizer netlist from $source. Do not edit." \
        ".subckt $cell [join $ports]"]
    dict for {name spec} $devices {
        lappend lines [device_line $name $spec]
    }
    lappend lines ".ends $cell"
    return $lines
}

# Write each cell's schematic
proc cisizer::netlist::run {sizesFile out cells} {
    set files {}
    foreach cell $cells {
        set file [file join $out cells $cell.spice]
        datafile::write_lines $file [lines $sizesFile $cell]
        puts "netlist: wrote $file"
        lappend files $file
    }
    return $files
}

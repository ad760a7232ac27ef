# CCCII+ core netlist

namespace eval cisizer::netlist {
    namespace path ::cisizer

    variable models {nmos sg13_hv_nmos pmos sg13_hv_pmos cmim cap_cmim}
    variable keys {
        nmos {type d g s b w l ng group}
        pmos {type d g s b w l ng group}
        cmim {type plus minus w l group}
    }

    # kit's hv range, per finger
    variable finger_min 0.3
    variable finger_max 10.0
    variable length_min {nmos 0.45 pmos 0.4}
    variable length_max 10.0
}

proc cisizer::netlist::fail {file device message} {
    return -code error "$file: device $device: $message"
}

# Read a data file that may only set variables, in a safe interpreter,
# and return the values of the named ones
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
    variable finger_min
    variable finger_max
    variable length_min
    variable length_max

    if {[catch {dict size $spec}]} {
        fail $file $name "is not a key-value list"
    }

    # type and keys
    if {![dict exists $spec type]} {
        fail $file $name "missing key 'type'"
    }
    set type [dict get $spec type]
    if {![dict exists $models $type]} {
        fail $file $name "type '$type' is not nmos, pmos or cmim"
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

    # sizes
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
    set fingers [dict get $spec ng]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        fail $file $name "ng '$fingers' is not a positive whole number"
    }

    # kit range
    set finger [expr {[dict get $spec w] / $fingers}]
    if {$finger < $finger_min - 1e-9 || $finger > $finger_max + 1e-9} {
        fail $file $name "finger width [format %g $finger] um is outside $finger_min to $finger_max um"
    }
    set length [dict get $spec l]
    if {$length < [dict get $length_min $type] - 1e-9 || $length > $length_max + 1e-9} {
        fail $file $name "l $length um is outside [dict get $length_min $type] to $length_max um"
    }
}

# kit's MIM range: 5,625 um2 at most (MIM.g), sides from 1.14 um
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

# Read and check a sizes file, returning its ports and devices
proc cisizer::netlist::read_sizes {file} {
    lassign [read_variables $file {cccii_ports cccii_devices} "sizes file"] ports devices
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        return -code error "$file: cccii_devices is not a list of devices"
    }
    dict for {name spec} $devices {
        check_device $file $name $spec
    }
    return [list $ports $devices]
}

proc cisizer::netlist::device_line {name spec} {
    variable models
    set model [dict get $models [dict get $spec type]]
    if {[dict get $spec type] eq "cmim"} {
        return [format "X%s %s %s %s w=%gu l=%gu" $name [dict get $spec plus] \
            [dict get $spec minus] $model [dict get $spec w] [dict get $spec l]]
    }
    set nets [lmap pin {d g s b} {dict get $spec $pin}]
    return [format "X%s %s %s w=%gu l=%gu ng=%d" $name [join $nets] $model \
        [dict get $spec w] [dict get $spec l] [dict get $spec ng]]
}

proc cisizer::netlist::lines {sizesFile} {
    lassign [read_sizes $sizesFile] ports devices
    set source [characterize::spec_name $sizesFile]
    set lines [list "* cccii CCCII+ core" \
        "* Generated by bin/cisizer netlist from $source. Do not edit." \
        ".subckt cccii [join $ports]"]
    dict for {name spec} $devices {
        lappend lines [device_line $name $spec]
    }
    lappend lines ".ends cccii"
    return $lines
}

# Write the core's schematic into the output folder
proc cisizer::netlist::run {sizesFile out} {
    set file [file join $out cells cccii.spice]
    datafile::write_lines $file [lines $sizesFile]
    puts "netlist: wrote $file"
    return $file
}

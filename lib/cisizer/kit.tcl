# Process kit

namespace eval cisizer::kit {
    namespace path ::cisizer

    # The model header gives 3.3 V as the hv devices' largest V_DS. Supplies
    # from 3.0 V to 3.6 V are accepted because the lock's ss_hot and ff_cold
    # corners run the hv devices at these two ends.
    variable hv_supply_v {3.0 3.6}

    variable subcircuits {}
    variable ranges {}
}

proc cisizer::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set, expected the folder that holds the kits"
    }
    return $::env(PDK_ROOT)
}

proc cisizer::kit::folder {kit} {
    file join [root] $kit
}

proc cisizer::kit::spiceinit {kit} {
    file join [folder $kit] libs.tech ngspice .spiceinit
}

proc cisizer::kit::models {kit} {
    file join [folder $kit] libs.tech ngspice models
}

proc cisizer::kit::installed {kit} {
    expr {[regexp {^[A-Za-z0-9_.-]+$} $kit] && [file isfile [spiceinit $kit]]}
}

# List the kit subcircuits
proc cisizer::kit::subcircuits {kit} {
    variable subcircuits
    if {[dict exists $subcircuits $kit]} {
        return [dict get $subcircuits $kit]
    }
    set names {}
    foreach file [lsort [glob -nocomplain -directory [models $kit] *.lib]] {
        set channel [open $file]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                dict set names $name 1
            }
        }
        close $channel
    }
    dict set subcircuits $kit [dict keys $names]
    return [dict keys $names]
}

# Read the hv device ranges
proc cisizer::kit::hv_ranges {kit} {
    variable ranges
    if {[dict exists $ranges $kit]} {
        return [dict get $ranges $kit]
    }
    set file [file join [models $kit] cornerMOShv.lib]
    if {![file isfile $file]} {
        return -code error "$file: the kit's hv corner library is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set number {([0-9]+(?:\.[0-9]+)?)}
    set found {}
    foreach type {nmos pmos} {
        if {[regexp -line "^\\*.*L = \\($number - $number\\)um\\s+$type\\s*$" $text -> low high]} {
            dict set found length $type [list $low $high]
        }
    }
    if {[regexp -line "^\\*\\s+W = \\($number - $number\\)um" $text -> low high]} {
        dict set found width [list $low $high]
    }
    if {[regexp -line "^\\* Maximum drain-source voltage:\\s+$number\\s*$" $text -> vds]} {
        dict set found vds_max $vds
    }
    foreach key {{length nmos} {length pmos} width vds_max} {
        if {![dict exists $found {*}$key]} {
            return -code error "$file: no [join $key { }] range in the model header"
        }
    }
    dict set ranges $kit $found
    return $found
}

# Return a drawn L range
proc cisizer::kit::length_range {kit type} {
    set lengths [dict get [hv_ranges $kit] length]
    if {$type eq "both"} {
        lassign [dict get $lengths nmos] nmos_low nmos_high
        lassign [dict get $lengths pmos] pmos_low pmos_high
        return [list [expr {max($nmos_low, $pmos_low)}] [expr {min($nmos_high, $pmos_high)}]]
    }
    dict get $lengths $type
}

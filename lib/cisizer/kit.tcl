# Process kit

namespace eval cisizer::kit {
    namespace path ::cisizer

    # The model header gives 3.3 V as the hv devices' largest V_DS. Supplies
    # from 3.0 V to 3.6 V are accepted because the lock's ss_hot and ff_cold
    # corners run the hv devices at these two ends.
    variable hv_supply_v {3.0 3.6}

    # drawn L range of both hv devices, from the same header
    variable hv_length_um {0.45 10}
    variable hv_width_um {0.3 10}

    variable subcircuits {}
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

# List the subcircuits that the kit's ngspice models define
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

# Process kit

namespace eval cisizer::kit {
    namespace path ::cisizer

    # The model header gives 3.3 V as the hv devices' largest V_DS. Supplies
    # from 3.0 V to 3.6 V are accepted because the lock's ss_hot and ff_cold
    # corners run the hv devices at these two ends.
    variable hv_supply_v {3.0 3.6}

    variable subcircuits {}
    variable ranges {}
    variable resistors {}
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

# Read the rppd resistor of the kit at its typical corner: the sheet
# resistance, the end resistance of each contact (rzspec over the width)
# and the width that the model adds to the drawn one (weff and xw)
proc cisizer::kit::rppd {kit} {
    variable resistors
    if {[dict exists $resistors $kit]} {
        return [dict get $resistors $kit]
    }
    set found {}
    set file [file join [models $kit] cornerRES.lib]
    if {![file isfile $file]} {
        return -code error "$file: the kit's resistor corner library is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {\.LIB res_typ\n(.*?)\.ENDL res_typ} $text -> typical]
            || ![regexp -line {^\s*\.param rsh_rppd\s*=\s*([0-9.eE+-]+)} $typical -> sheet]} {
        return -code error "$file: no rsh_rppd in its res_typ section"
    }
    dict set found sheet_ohm $sheet
    set file [file join [models $kit] resistors_mod.lib]
    if {![file isfile $file]} {
        return -code error "$file: the kit's resistor models are missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {\.subckt rppd 1 2 bn\n(.*?)\.ends} $text -> body]
            || ![regexp -line {rzspec=([0-9.eE+-]+)} $body -> end]
            || ![regexp -line {weff=w\+([0-9.eE+-]+)} $body -> widen]
            || ![regexp {\.model res_rppd r3_cmc(.*?)\n\n} $text -> card]
            || ![regexp -line {^\+xw=([0-9.eE+-]+)} $card -> xw]} {
        return -code error "$file: cannot read rzspec, weff and xw of rppd"
    }
    dict set found end_ohm_um [expr {$end * 1e6}]
    dict set found widen_um [expr {$widen * 1e6 + $xw}]
    dict set resistors $kit $found
    return $found
}

# Find the rppd length for a value
proc cisizer::kit::rppd_length {kit ohms width_um} {
    set model [rppd $kit]
    set ends [expr {2.0 * [dict get $model end_ohm_um] / $width_um}]
    if {$ohms <= $ends} {
        return -code error "[format %g $ohms] Ohm is at or under the [format %g $ends] Ohm of the rppd contacts at w $width_um um"
    }
    expr {($ohms - $ends) * ($width_um + [dict get $model widen_um]) / [dict get $model sheet_ohm]}
}

# Return an rppd value
proc cisizer::kit::rppd_ohms {kit width_um length_um} {
    set model [rppd $kit]
    expr {2.0 * [dict get $model end_ohm_um] / $width_um
        + [dict get $model sheet_ohm] * $length_um / ($width_um + [dict get $model widen_um])}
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

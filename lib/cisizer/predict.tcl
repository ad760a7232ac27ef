# CCCII+ core predictions

namespace eval cisizer::predict {
    namespace path ::cisizer
}

# Read µCox of a type
proc cisizer::predict::mobility {inputs spec type} {
    set device [dict get $spec devices $type]
    dict get $inputs process devices $device tt ucox_ua_v2
}

# Return the drawn W/L
proc cisizer::predict::aspect {devices names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [dict get $devices $name w]}]
    }
    set length [dict get $devices [lindex $names 0] l]
    list $width $length [expr {$width / $length}]
}

# Solve the diode V_GS
proc cisizer::predict::diode_vgs {table devices names current_ua} {
    lassign [aspect $devices $names] width length
    set density [expr {$current_ua / $width}]
    set vgs [gmid::vgs_at_density $table $length 0 $density]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [gmid::vgs_at_density $table $length 0 $density $vgs]
    }
    return $vgs
}

# Bias the quad's output pair and the Z output devices at one I0. Each
# mirror output and each cascode source is placed at the drain voltage of
# its mirror input, because the cascode bias stacks copy the mirror inputs
# at one eighth.
proc cisizer::predict::bias {inputs spec devices current_ua} {
    set vdd [dict get $spec vdd_v]
    set vcm [dict get $spec vcm_v]
    set mirror [expr {$current_ua + [dict get $spec i_s_ua]}]
    set pmos [dict get $inputs tables pmos]
    set nmos [dict get $inputs tables nmos]
    set source_p [diode_vgs $pmos $devices {MPXIA MPXIB} $mirror]
    set gate_n [diode_vgs $nmos $devices {MNXIA MNXIB} $mirror]
    dict create mirror_ua $mirror source_p $source_p gate_n $gate_n \
        M3 [dict create vds [expr {$vdd - $source_p - $vcm}] vsb $vcm] \
        M4 [dict create vds [expr {$vcm - $gate_n}] vsb 0] \
        MPXO [dict create vds $source_p vsb 0] \
        MPXC [dict create vds [expr {$vdd - $source_p - $vcm}] vsb $source_p] \
        MNXO [dict create vds $gate_n vsb 0] \
        MNXC [dict create vds [expr {$vcm - $gate_n}] vsb $gate_n]
}

# Find small-signal figures
proc cisizer::predict::device {table devices names current_ua where} {
    lassign [aspect $devices $names] width length
    set vsb [dict get $where vsb]
    set vds [dict get $where vds]
    set vgs [gmid::vgs_at_density $table $length $vsb [expr {$current_ua / $width}] $vds]
    set figures [dict create vgs $vgs]
    foreach {key column} {gm gm_id_1_v gds gds_id_1_v} {
        dict set figures $key [expr {[gmid::lookup $table $column $length $vsb $vgs $vds] * $current_ua}]
    }
    dict set figures gmb [expr {[dict get $figures gm] * [gmid::lookup $table gmb_gm $length $vsb $vgs $vds]}]
    return $figures
}

# Divide the table gm by the square-law gm of the table's own fit. The
# fitted µCox is read here, never the K of the prediction.
proc cisizer::predict::correction {inputs spec type devices names current_ua where} {
    lassign [aspect $devices $names] width length
    set fitted [mobility $inputs $spec $type]
    set figures [device [dict get $inputs tables $type] $devices $names $current_ua $where]
    set square [expr {sqrt(2.0 * $fitted * $width / $length * $current_ua)}]
    dict create factor [expr {[dict get $figures gm] / $square}] \
        gmb_gm [expr {[dict get $figures gmb] / [dict get $figures gm]}]
}

# Predict R_X at one I0
proc cisizer::predict::rx {inputs spec devices current_ua} {
    set bias [bias $inputs $spec $devices $current_ua]
    lassign [aspect $devices {M3A M3B}] width_n length_n aspect_n
    lassign [aspect $devices {M4A M4B}] width_p length_p aspect_p

    # square law, drawn sizes
    set kn [expr {[mobility $inputs $spec nmos] * $aspect_n}]
    set kp [expr {[mobility $inputs $spec pmos] * $aspect_p}]
    set square_n [expr {sqrt(2.0 * $kn * $current_ua)}]
    set square_p [expr {sqrt(2.0 * $kp * $current_ua)}]

    # table corrections per half
    set correction_n [correction $inputs $spec nmos $devices {M3A M3B} $current_ua [dict get $bias M3]]
    set correction_p [correction $inputs $spec pmos $devices {M4A M4B} $current_ua [dict get $bias M4]]
    set n_half [expr {$square_n * [dict get $correction_n factor] * (1.0 + [dict get $correction_n gmb_gm])}]
    set p_half [expr {$square_p * [dict get $correction_p factor]}]

    dict create i0_ua $current_ua n_half_us $n_half p_half_us $p_half \
        rx_kohm [expr {1000.0 / ($n_half + $p_half)}] \
        kn_ua_v2 $kn kp_ua_v2 $kp factor_n [dict get $correction_n factor] factor_p [dict get $correction_p factor] \
        eta [dict get $correction_n gmb_gm]
}

# Predict R_Z in MOhm
proc cisizer::predict::zout {inputs spec devices current_ua} {
    set bias [bias $inputs $spec $devices $current_ua]
    set mirror [dict get $bias mirror_ua]
    set sides {}
    foreach {type output cascode} {pmos {MPXOA MPXOB} MPXC nmos {MNXOA MNXOB} MNXC} {
        set table [dict get $inputs tables $type]
        set key [string range [lindex $output 0] 0 end-1]
        set lower [device $table $devices $output $mirror [dict get $bias $key]]
        set upper [device $table $devices [list $cascode] $mirror [dict get $bias $cascode]]
        set lower_r [expr {1.0 / [dict get $lower gds]}]
        set upper_r [expr {1.0 / [dict get $upper gds]}]
        lappend sides [expr {$upper_r + $lower_r
            + ([dict get $upper gm] + [dict get $upper gmb]) * $upper_r * $lower_r}]
    }
    lassign $sides high low
    expr {$high * $low / ($high + $low)}
}

# Predict every figure
proc cisizer::predict::core {spec inputs devices currents} {
    set codes {}
    dict for {code current} [dict get $currents codes] {
        set figures [rx $inputs $spec $devices $current]
        dict set figures rz_mohm [zout $inputs $spec $devices $current]
        dict set codes $code [dict filter $figures key i0_ua n_half_us p_half_us rx_kohm rz_mohm]
    }
    dict create codes $codes alpha 1.0
}

# Write the predictions file
proc cisizer::predict::write {file generator predictions supply} {
    set lines [list "# generated by $generator; do not edit" "" "set predictions \{" "    codes \{"]
    lappend lines {*}[datafile::code_lines [dict get $predictions codes] %.4g]
    lappend lines "    \}"
    lappend lines "    alpha [format %.4g [dict get $predictions alpha]]"
    set branches {}
    foreach {name value} [dict get $supply branches] {
        lappend branches $name [format %.4g $value]
    }
    lappend lines "    supply_ua {i0_ua [format %.4g [dict get $supply top]] total [format %.4g [dict get $supply total]] branches {$branches}}"
    lappend lines "\}"
    datafile::write_lines $file $lines
}

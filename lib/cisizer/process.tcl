# Process figures

namespace eval cisizer::process {
    namespace path ::cisizer

    variable keys {kit fit devices}
    variable digits 4
}

proc cisizer::process::round {value} {
    variable digits
    format %.${digits}g $value
}

# Fit I_D/W = µCox / (2 L) (V_GS - V_T)^2 in an overdrive window. The window
# moves with the fitted V_T until it holds the same points twice running.
proc cisizer::process::square_law {table length vsb overdrive} {
    lassign $overdrive low high
    set vgs [dict get $table vgs]
    set currents [gmid::curve $table id_w_ua_um $length $vsb]
    set thresholds [gmid::curve $table vt_v $length $vsb]
    set vt [lindex $thresholds [expr {[llength $thresholds] / 2}]]
    set where "[dict get $table file]: L $length um V_SB $vsb V"

    set window {}
    for {set pass 0} {$pass < 50} {incr pass} {
        set picked {}
        foreach x $vgs {
            if {$x >= $vt + $low - 1e-9 && $x <= $vt + $high + 1e-9} {
                lappend picked [lsearch -exact $vgs $x]
            }
        }
        if {[llength $picked] < 3} {
            return -code error "$where: [llength $picked] points in the overdrive window $low to $high V, expected at least 3"
        }
        if {$picked eq $window} {
            break
        }
        set window $picked

        # fit sqrt(I_D/W) as a line
        set count [llength $window]
        set sumX 0.0
        set sumY 0.0
        set sumSquares 0.0
        set sumProducts 0.0
        foreach k $window {
            set x [lindex $vgs $k]
            set y [expr {sqrt([lindex $currents $k])}]
            set sumX [expr {$sumX + $x}]
            set sumY [expr {$sumY + $y}]
            set sumSquares [expr {$sumSquares + $x * $x}]
            set sumProducts [expr {$sumProducts + $x * $y}]
        }
        set slope [expr {($count * $sumProducts - $sumX * $sumY) / ($count * $sumSquares - $sumX * $sumX)}]
        set intercept [expr {($sumY - $slope * $sumX) / $count}]
        if {$slope <= 0} {
            return -code error "$where: the square-law fit has a slope of $slope, expected above 0"
        }
        set vt [expr {-$intercept / $slope}]
    }
    if {$picked ne $window} {
        return -code error "$where: the overdrive window did not settle in 50 passes"
    }

    # residual on the current
    set sum 0.0
    foreach k $window {
        set x [lindex $vgs $k]
        set measured [lindex $currents $k]
        set fitted [expr {($slope * ($x - $vt)) ** 2}]
        set sum [expr {$sum + (($fitted - $measured) / $measured) ** 2}]
    }
    dict create ucox [expr {2.0 * $length * $slope * $slope}] vt $vt \
        window $window points [llength $window] \
        residual_pct [expr {100.0 * sqrt($sum / [llength $window])}]
}

# Average a column
proc cisizer::process::mean {table column length vsb window} {
    set values [gmid::curve $table $column $length $vsb]
    set picked [lmap k $window {lindex $values $k}]
    set average [expr {[tcl::mathop::+ {*}$picked] / double([llength $picked])}]
    set sum 0.0
    foreach value $picked {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    list $average [expr {100.0 * sqrt($sum / [llength $picked]) / abs($average)}]
}

# Fit one table
proc cisizer::process::fit {table bias} {
    set length [dict get $bias fit_length_um]
    set overdrive [dict get $bias fit_overdrive_v]
    set main [square_law $table $length 0 $overdrive]

    set vts {}
    set ratios {}
    set ratioResiduals {}
    foreach vsb [dict get $table vsbs] {
        set square [square_law $table $length $vsb $overdrive]
        lassign [mean $table gmb_gm $length $vsb [dict get $square window]] ratio residual
        lappend vts $vsb [round [dict get $square vt]]
        lappend ratios $vsb [round $ratio]
        lappend ratioResiduals $vsb [round $residual]
    }

    set lambdas {}
    set lambdaResiduals {}
    foreach sweptLength [dict get $table lengths] {
        set square [square_law $table $sweptLength 0 $overdrive]
        lassign [mean $table gds_id_1_v $sweptLength 0 [dict get $square window]] lambda residual
        lappend lambdas $sweptLength [round $lambda]
        lappend lambdaResiduals $sweptLength [round $residual]
    }

    dict create \
        ucox_ua_v2 [round [dict get $main ucox]] \
        vt_v [round [dict get $main vt]] \
        fit_points [dict get $main points] \
        fit_residual_pct [round [dict get $main residual_pct]] \
        vt_by_vsb_v $vts \
        gmb_gm $ratios \
        gmb_gm_residual_pct $ratioResiduals \
        lambda_1_v $lambdas \
        lambda_residual_pct $lambdaResiduals
}

# Write the process file
proc cisizer::process::write {file generator spec tables} {
    set bias [dict get $spec characterize]
    set lines [list $generator "" \
        "kit [dict get $spec kit]" "" \
        "# The square law is fitted to I_D/W from V_T plus the low overdrive to V_T" \
        "# plus the high one, at fit length_um, V_SB = 0 and the highest V_DS, for" \
        "# µCox and V_T. gmb/gm and lambda (gds/ID) are averaged over the window of" \
        "# their own fit. Each residual is the RMS deviation from the fit in percent." \
        "fit {" \
        "    width_um    [dict get $bias width_um]" \
        "    vds_v       [lindex [dict get $bias vds_v] end]" \
        "    length_um   [dict get $bias fit_length_um]" \
        "    overdrive_v [list [dict get $bias fit_overdrive_v]]" \
        "}" "" \
        "devices {"]
    dict for {device corners} $tables {
        lappend lines "    $device {"
        dict for {corner table} $corners {
            lappend lines "        $corner {"
            dict for {key value} [fit $table $bias] {
                lappend lines "            [format %-19s $key] [list $value]"
            }
            lappend lines "        }"
        }
        lappend lines "    }"
    }
    lappend lines "}"
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a process file
proc cisizer::process::read {file} {
    variable keys
    set values [datafile::read $file $keys]
    foreach key $keys {
        if {![dict exists $values $key]} {
            return -code error "$file: missing key '$key'"
        }
    }
    return $values
}

# CCCII+ core datasheet

namespace eval cisizer::report {
    namespace path ::cisizer

    # shown budget rows and units
    variable shown {rx_ratio "" offset mV alpha "" zout MOhm phase deg supply uA zdc "" headroom V}

    # rows with no prediction
    variable unpredicted {
        offset "input offset, V(X) - V(Y) (mV)"
        phase "phase shift of I_Z / V_Y, 10 kHz to 500 kHz (deg)"
        zdc "DC current out of Z over I0, X unloaded"
        headroom "headroom, least V_DS of the Y-branch source and sink, M3, M4 and the Z cascodes (V)"
    }

    variable verdicts {PASS OPEN PARTIAL FAIL}
}

# Read the results file
proc cisizer::report::read_results {file} {
    lassign [netlist::read_variables $file results "results file"] results
    if {[catch {
        dict get $results corner
        dict for {code figures} [dict get $results codes] {
            foreach key {i0_ua n_half_us p_half_us rx_kohm alpha rz_mohm} {
                number [dict get $figures $key]
            }
        }
        dict get $results supply corner
        dict get $results supply code
        number [dict get $results supply ua]
        number [dict get $results supply i0_ua]
    } message]} {
        return -code error "$file: results are incomplete or garbled ($message)"
    }
    return $results
}

proc cisizer::report::number {value} {
    if {![datafile::is_number $value]} {
        return -code error "'$value' is not a number"
    }
}

# Read signoff's report. A missing report gives an empty dict, so that the
# datasheet can be written before signoff has run.
proc cisizer::report::read_signoff {file} {
    variable shown
    variable verdicts
    if {![file exists $file]} {
        return {}
    }
    package require json
    set channel [open $file]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        return -code error "$file: not a signoff report, it does not parse as JSON"
    }
    if {![dict exists $report figures] || [catch {dict size [dict get $report figures]}]} {
        return -code error "$file: not a signoff report, it has no figures"
    }

    # verdict, skipped and failed checks
    if {![dict exists $report verdict]} {
        return -code error "$file: the report has no verdict"
    }
    set verdict [dict get $report verdict]
    if {$verdict ni $verdicts} {
        return -code error "$file: verdict '$verdict' is none of [join $verdicts {, }]"
    }
    set notRun {}
    if {[dict exists $report not_run]} {
        set notRun [dict get $report not_run]
    }
    if {![dict exists $report checks spec items]} {
        return -code error "$file: the report has no spec section"
    }
    set failed {}
    dict for {check result} [dict get $report checks] {
        if {![catch {dict get $result status} status] && $status eq "fail"} {
            lappend failed $check
        }
    }
    set items {}
    foreach item [dict get $report checks spec items] {
        if {[catch {dict get $item name} name]} {
            return -code error "$file: an item of the spec section has no name"
        }
        dict set items $name $item
    }

    # read each shown row
    set rows {}
    dict for {name unit} $shown {
        if {![dict exists $items $name]} {
            return -code error "$file: budget row $name is not in the report"
        }
        set item [dict get $items $name]
        set status [expr {[dict exists $item status] ? [dict get $item status] : ""}]
        if {![dict exists $report figures spec.$name]} {
            return -code error "$file: budget row $name has no figure spec.$name (its item is '$status')"
        }
        set value [dict get $report figures spec.$name]
        if {![datafile::is_number $value]} {
            return -code error "$file: figure spec.$name is '$value', not a number"
        }
        set line [expr {[dict exists $item text] ? [dict get $item text] : ""}]
        if {![regexp {^(\S+)(?: ([^ (]+))? \(([^)]+)\) at ([^;]+)(;|$)} $line -> printed printedUnit limit where]
                || ![datafile::is_number $printed]} {
            return -code error "$file: budget row $name: cannot read signoff's text '$line'"
        }
        if {$printedUnit ne $unit} {
            return -code error "$file: budget row $name is in '$printedUnit', the datasheet expects '$unit'"
        }
        if {abs($printed - $value) > 1e-3 * max(abs($value), 1e-12)} {
            return -code error "$file: budget row $name says $printed, its figure spec.$name is $value"
        }
        dict set rows $name [dict create value $value limit $limit where [string trim $where] \
            ibias [ibias_ua $file $name $where] status $status]
    }
    dict create verdict $verdict not_run $notRun failed $failed rows $rows
}

# Read the ibias in uA
proc cisizer::report::ibias_ua {file name where} {
    if {![regexp {ibias=([^ ,;]+)} $where -> text]} {
        return ""
    }
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3 "" 1e6}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa prefix]
            || ![datafile::is_number $mantissa]} {
        return -code error "$file: budget row $name: cannot read the bias '$text'"
    }
    expr {$mantissa * [dict get $scale $prefix]}
}

# Find the ibias code
proc cisizer::report::code_at {results name ibias} {
    if {$ibias eq ""} {
        return -code error -errorcode {CISIZER PLACE} "budget row $name names no ibias, so its figure cannot be placed at a code"
    }
    dict for {code figures} [dict get $results codes] {
        set i0 [dict get $figures i0_ua]
        if {abs($i0 - $ibias) <= 1e-6 * $i0} {
            return $code
        }
    }
    return -code error -errorcode {CISIZER PLACE} "budget row $name was measured at ibias=[format %g $ibias]u, the I0 of no code in the results"
}

proc cisizer::report::value {number} {
    format %.4g $number
}

# Format a percent error
proc cisizer::report::error_text {predicted figure} {
    if {![string is double -strict $figure] || $figure == 0} {
        return ""
    }
    format "%+.1f %%" [expr {100.0 * ($predicted - $figure) / $figure}]
}

# Build the extracted cells
proc cisizer::report::extracted_cells {signoff name} {
    if {$name eq ""} {
        return [list "" "" ""]
    }
    set row [dict get $signoff rows $name]
    list [value [dict get $row value]] [dict get $row where] [dict get $row limit]
}

# Build the prediction rows
proc cisizer::report::rows {predictions results signoff} {
    set corner [dict get $results corner]
    set codes [dict keys [dict get $results codes]]

    # codes of the one-bias rows
    set placed {alpha {} zout {}}
    if {$signoff ne ""} {
        foreach name {alpha zout} {
            dict set placed $name [code_at $results $name [dict get $signoff rows $name ibias]]
        }
    }

    set rows {}
    foreach {key label row} {rx_kohm "R_X (kΩ)" "" n_half_us "n half, gm3 (1 + η3) (uS)" ""
            p_half_us "p half, gm4 (uS)" "" alpha "alpha" alpha rz_mohm "Z output resistance (MΩ)" zout} {
        dict for {code figures} [dict get $results codes] {
            set i0 [format %g [dict get $figures i0_ua]]
            if {$key eq "alpha"} {
                set predicted [dict get $predictions alpha]
            } else {
                set predicted [dict get $predictions codes $code $key]
            }
            set simulated [dict get $figures $key]
            set cells [list $label "code $code, I0 = $i0 uA, $corner" [value $predicted] \
                [value $simulated] [error_text $predicted $simulated]]
            if {$signoff ne ""} {
                set here [expr {$row ne "" && [dict get $placed $row] eq $code ? $row : ""}]
                lappend cells {*}[extracted_cells $signoff $here]
            }
            lappend rows $cells
        }
    }

    # R_X ratio of end codes
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set predicted [expr {[dict get $predictions codes $low rx_kohm] / [dict get $predictions codes $high rx_kohm]}]
    set simulated [expr {[dict get $results codes $low rx_kohm] / [dict get $results codes $high rx_kohm]}]
    set cells [list "R_X ratio" "code $low over code $high, $corner" [value $predicted] \
        [value $simulated] [error_text $predicted $simulated]]
    if {$signoff ne ""} {
        lappend cells {*}[extracted_cells $signoff rx_ratio]
    }
    lappend rows $cells

    # Hold the predicted supply against the corner that the check ran, because
    # the sum of the branch currents is the same at every corner.
    set supply [dict get $results supply]
    set i0 [dict get $supply i0_ua]
    set predicted [dict get $predictions supply_ua total]
    set cells [list "supply current (uA)" \
        "code [dict get $supply code], I0 = [format %g $i0] uA, [dict get $supply corner]" \
        [value $predicted] [value [dict get $supply ua]] [error_text $predicted [dict get $supply ua]]]
    if {$signoff ne ""} {
        set ibias [dict get $signoff rows supply ibias]
        if {$ibias eq ""} {
            return -code error -errorcode {CISIZER PLACE} "budget row supply names no ibias"
        }
        if {abs($ibias - $i0) > 1e-6 * $i0} {
            return -code error -errorcode {CISIZER PLACE} "budget row supply was measured at ibias=[format %g $ibias]u, the schematic at I0 = [format %g $i0] uA"
        }
        lappend cells {*}[extracted_cells $signoff supply]
    }
    lappend rows $cells
    return $rows
}

# Build the unpredicted rows
proc cisizer::report::unpredicted_rows {signoff} {
    variable unpredicted
    set rows {}
    dict for {name label} $unpredicted {
        lappend rows [list $label {*}[extracted_cells $signoff $name]]
    }
    return $rows
}

# Describe the signoff verdict
proc cisizer::report::verdict_text {signoff} {
    set verdict [dict get $signoff verdict]
    set notRun [dict get $signoff not_run]
    if {$verdict eq "PASS" && [llength $notRun] == 0} {
        return "Signoff passed the whole run (SIGNOFF PASS), so the extracted figures are signed off."
    }
    switch -- $verdict {
        PASS - PARTIAL {
            set text "The signoff run was partial (SIGNOFF $verdict)"
            if {[llength $notRun]} {
                append text " and left out [words $notRun]"
            }
            return "$text, so the extracted figures are not signed off."
        }
        OPEN {
            return "Signoff stands open (SIGNOFF OPEN), with its failures on signoff/pending, so the extracted figures are not signed off."
        }
        FAIL {
            set text "Signoff failed (SIGNOFF FAIL"
            if {[llength [dict get $signoff failed]]} {
                append text " in [words [dict get $signoff failed]]"
            }
            return "$text), so the extracted figures are not signed off."
        }
    }
}

proc cisizer::report::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc cisizer::report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# Compose the datasheet
proc cisizer::report::text {predictionsFile resultsFile signoffFile} {
    set results [read_results $resultsFile]
    set predictions [check::read_predictions $predictionsFile [dict keys [dict get $results codes]]]
    set signoff [read_signoff $signoffFile]
    set names [lmap file [list $predictionsFile $resultsFile $signoffFile] {characterize::spec_name $file}]
    lassign $names predictionsName resultsName signoffName
    if {$signoff ne ""} {
        try {
            set rows [rows $predictions $results $signoff]
        } trap {CISIZER PLACE} message {
            return -code error "$signoffFile: $message"
        }
    }

    set lines [list "# CCCII+ core datasheet" "" \
        "Made by `bin/cisizer report -predictions $predictionsName -results $resultsName -signoff $signoffName`. Do not edit." \
        "" \
        "The predictions come from `bin/cisizer size` and the schematic figures from `bin/cisizer check`, at the corner that ends each condition. Each error is that of the prediction against the schematic figure, in percent of that figure. The predicted supply current is the sum of the branch currents, which is the same at every corner."]
    if {$signoff eq ""} {
        lappend lines "" "Signoff has not run, so the datasheet holds no extracted figure ($signoffName is missing)." \
            "" "## Figures with a prediction" "" \
            {*}[table {Figure Condition Predicted Schematic Error} [rows $predictions $results {}]]
        return "[join $lines \n]\n"
    }

    lappend lines "" \
        "The extracted figures come from `signoff run signoff/cccii.toml` on the drawn layout. Each is the worst case of its budget row, at the corner, bias and statistic given beside it, so it carries no error against a prediction made at [dict get $results corner]. A figure that signoff measures at one bias stands beside the code of that bias only. [verdict_text $signoff]" \
        "" "## Figures with a prediction" "" \
        {*}[table {Figure Condition Predicted Schematic Error Extracted "Extracted at" Limit} $rows] \
        "" "## Figures without a prediction" "" \
        {*}[table {Figure Extracted "Extracted at" Limit} [unpredicted_rows $signoff]]
    return "[join $lines \n]\n"
}

proc cisizer::report::run {predictionsFile resultsFile signoffFile out} {
    set text [text $predictionsFile $resultsFile $signoffFile]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "report: wrote $out"
}

# CCCII+ core datasheet

namespace eval cisizer::report {
    namespace path ::cisizer

    # signoff rows that hold a figure of the datasheet
    variable extracted {rx_ratio spec.rx_ratio alpha spec.alpha zout spec.zout supply spec.supply}
}

# Read the simulated figures that cisizer check wrote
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

# Read signoff's report: each figure of the datasheet with where it was
# found. A missing report gives an empty dict, a garbled one an error.
proc cisizer::report::read_signoff {file} {
    variable extracted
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
    set where {}
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            if {[regexp {\) at ([^;]*)} [dict get $item text] -> place]} {
                dict set where [dict get $item name] $place
            }
        }
    }
    set figures [dict create verdict [expr {[dict exists $report verdict] ? [dict get $report verdict] : ""}]]
    dict for {name key} $extracted {
        if {![dict exists $report figures $key]} {
            continue
        }
        set value [dict get $report figures $key]
        if {![string is double -strict $value]} {
            return -code error "$file: figure $key is '$value', not a number"
        }
        dict set figures $name [dict create value $value \
            where [expr {[dict exists $where $name] ? [dict get $where $name] : ""}]]
    }
    return $figures
}

proc cisizer::report::value {number} {
    format %.4g $number
}

# Error of a prediction against a figure, in percent
proc cisizer::report::error_text {predicted figure} {
    if {![string is double -strict $figure] || $figure == 0} {
        return ""
    }
    format "%+.1f %%" [expr {100.0 * ($predicted - $figure) / $figure}]
}

# Extracted cell and its error; signoff's place goes beside the value
proc cisizer::report::extracted_cells {signoff name predicted {ibias ""}} {
    if {$signoff eq ""} {
        return [list "not run" ""]
    }
    if {![dict exists $signoff $name]} {
        return [list "not measured" ""]
    }
    set figure [dict get $signoff $name]
    set where [dict get $figure where]
    if {$ibias ne "" && $where ne "" && ![string match "*ibias=${ibias}u*" $where]} {
        return [list "not measured" ""]
    }
    set text [value [dict get $figure value]]
    if {$where ne ""} {
        append text " ($where)"
    }
    list $text [error_text $predicted [dict get $figure value]]
}

# Build the rows: figure, condition, predicted, schematic, error,
# extracted, error
proc cisizer::report::rows {predictions results signoff} {
    set corner [dict get $results corner]
    set rows {}
    set top [lindex [dict keys [dict get $results codes]] end]
    foreach {key label} {rx_kohm "R_X (kΩ)" n_half_us "n half, gm3 (1 + η3) (uS)"
            p_half_us "p half, gm4 (uS)" alpha "alpha" rz_mohm "Z output resistance (MΩ)"} {
        dict for {code figures} [dict get $results codes] {
            set i0 [format %g [dict get $figures i0_ua]]
            if {$key eq "alpha"} {
                set predicted [dict get $predictions alpha]
                set extracted [extracted_cells $signoff alpha $predicted $i0]
            } elseif {$key eq "rz_mohm"} {
                set predicted [dict get $predictions codes $code $key]
                set extracted [extracted_cells $signoff zout $predicted $i0]
            } else {
                set predicted [dict get $predictions codes $code $key]
                set extracted [extracted_cells $signoff $key $predicted]
            }
            set simulated [dict get $figures $key]
            lappend rows [list $label "code $code, I0 = $i0 uA, $corner" [value $predicted] \
                [value $simulated] [error_text $predicted $simulated] {*}$extracted]
        }
    }

    # R_X ratio of the lowest and highest code
    set codes [dict keys [dict get $results codes]]
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set predicted [expr {[dict get $predictions codes $low rx_kohm] / [dict get $predictions codes $high rx_kohm]}]
    set simulated [expr {[dict get $results codes $low rx_kohm] / [dict get $results codes $high rx_kohm]}]
    lappend rows [list "R_X ratio" "code $low over code $high, $corner" [value $predicted] \
        [value $simulated] [error_text $predicted $simulated] \
        {*}[extracted_cells $signoff rx_ratio $predicted]]

    # The predicted supply is the sum of the branch currents, the same at
    # every corner, and the simulated one is at the corner that ran
    set supply [dict get $results supply]
    set predicted [dict get $predictions supply_ua total]
    lappend rows [list "supply current (uA)" \
        "I0 = [format %g [dict get $supply i0_ua]] uA; predicted from the branch currents, simulated at [dict get $supply corner]" \
        [value $predicted] [value [dict get $supply ua]] [error_text $predicted [dict get $supply ua]] \
        {*}[extracted_cells $signoff supply $predicted]]
    return $rows
}

# Write the datasheet's text
proc cisizer::report::text {predictionsFile resultsFile signoffFile} {
    set results [read_results $resultsFile]
    set predictions [check::read_predictions $predictionsFile [dict keys [dict get $results codes]]]
    set signoff [read_signoff $signoffFile]
    set names [lmap file [list $predictionsFile $resultsFile $signoffFile] {characterize::spec_name $file}]
    lassign $names predictionsName resultsName signoffName

    set lines [list "# CCCII+ core datasheet" "" \
        "Made by `bin/cisizer report -predictions $predictionsName -results $resultsName -signoff $signoffName`. Do not edit." \
        "" \
        "The predictions come from `bin/cisizer size`, the schematic figures from `bin/cisizer check`, and the extracted figures from `signoff run signoff/cccii.toml` on the drawn layout. Each error is that of the prediction against the figure to its left, in percent of that figure."]
    if {$signoff eq ""} {
        lappend lines "" "Signoff has not run, so there is no extracted figure ($signoffName is missing)."
    } else {
        lappend lines "" "Signoff gives the extracted figures at the corner named beside each, which is the worst corner of its row, and its verdict is [dict get $signoff verdict]."
    }
    lappend lines "" \
        "| Figure | Condition | Predicted | Schematic | Error | Extracted | Error |" \
        "|---|---|---|---|---|---|---|"
    foreach row [rows $predictions $results $signoff] {
        lappend lines "| [join $row { | }] |"
    }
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

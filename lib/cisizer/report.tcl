# Report step

namespace eval cisizer::report {
    namespace path ::cisizer

    variable verdicts {PASS OPEN PARTIAL FAIL}
}

# Read a cell's results
proc cisizer::report::read_results {file cell} {
    lassign [netlist::read_variables $file results "results file"] results
    if {[catch {dict get $results $cell} entry]} {
        return -code error "$file: no results of cell $cell, run bin/cisizer check"
    }
    if {[catch {cells::call $cell verify_results $entry} message]} {
        return -code error "$file: results of $cell are incomplete or garbled ($message)"
    }
    return $entry
}

proc cisizer::report::number {value} {
    if {![datafile::is_number $value]} {
        return -code error "'$value' is not a number"
    }
}

# Read signoff's report. A missing report gives an empty dict, so that the
# datasheet can be written before signoff has run.
proc cisizer::report::read_signoff {file shown} {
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

    # Signoff gives a stretch row as a note of the spec check, not as an item.
    set notes {}
    if {[dict exists $report checks spec notes]} {
        set notes [dict get $report checks spec notes]
    }
    foreach note $notes {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> name status line] && ![dict exists $items $name]} {
            dict set items $name [dict create name $name status $status text $line]
        }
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

# Build the unpredicted rows
proc cisizer::report::unpredicted_rows {cell signoff} {
    set rows {}
    dict for {name label} [cells::call $cell unpredicted] {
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

# Build the DAC step candidates table of the inductor, or nothing when
# the predictions hold no inductor
proc cisizer::report::candidate_lines {spec predictionsFile} {
    lassign [netlist::read_variables $predictionsFile predictions "predictions file"] predictions
    if {[catch {dict exists $predictions inductor} present] || !$present} {
        return {}
    }
    if {[catch {dict get $predictions inductor candidates} rows] || [catch {llength $rows} count] || $count == 0} {
        return -code error "$predictionsFile: the inductor has no DAC step candidates, run bin/cisizer size"
    }
    set corners [dict keys [dict get $spec corners]]
    if {[catch {dict size $rows}]} {
        return -code error "$predictionsFile: the DAC step candidates are not a list of steps and figures"
    }
    set table {}
    dict for {step row} $rows {
        if {[catch {dict size $row}]} {
            return -code error "$predictionsFile: the DAC step candidate of $step uA is not a list of keys and values: '$row'"
        }
        if {![datafile::is_number $step]} {
            return -code error "$predictionsFile: a DAC step candidate is named '$step', not a step in uA"
        }
        set cells [list [value $step]]
        foreach key {i0_ua supply_ua} {
            if {![dict exists $row $key] || ![datafile::is_number [dict get $row $key]]} {
                return -code error "$predictionsFile: the DAC step candidate of $step uA has no number $key"
            }
            lappend cells [value [dict get $row $key]]
        }
        foreach corner $corners {
            if {![dict exists $row $corner]} {
                return -code error "$predictionsFile: the DAC step candidate of $step uA has no figures at $corner"
            }
            set figures [dict get $row $corner]
            if {$figures eq "no operating point"} {
                lappend cells "no operating point"
                continue
            }
            lassign $figures ratio drive
            if {[llength $figures] != 2 || ![datafile::is_number $ratio] || ![datafile::is_number $drive]} {
                return -code error "$predictionsFile: the DAC step candidate of $step uA has '$figures' at $corner, not a ratio and a drive"
            }
            lappend cells "[format %.2f $ratio], [inductor::drive_text $drive]"
        }
        lappend table $cells
    }
    set header [list "I_lsb (uA)" "I0 at the top code (uA)" "block supply (uA)" {*}[lmap corner $corners {
        set corner "R_X ratio, largest stable drive (kOhm) at $corner"
    }]]
    list "" "## DAC step candidates" "" \
        "The size step predicts these figures for other DAC steps with the sized core and buffer held: the R_X ratio between codes 0 and 15, and the largest stable drive of the grounded inductor at the top code. The drives are predicted for the schematic cells, without the layout's parasitics. The specification's step is one row of the table." \
        "" {*}[table $header $table]
}

# Compose the datasheet
proc cisizer::report::text {spec cell predictionsFile resultsFile signoffFile} {
    set results [read_results $resultsFile $cell]
    set predictions [check::read_predictions $predictionsFile $cell $spec]
    set signoff [read_signoff $signoffFile [cells::call $cell shown]]
    set names [lmap file [list $predictionsFile $resultsFile $signoffFile] {characterize::spec_name $file}]
    lassign $names predictionsName resultsName signoffName
    set candidates [expr {$cell eq "cccii" ? [candidate_lines $spec $predictionsFile] : {}}]
    if {$signoff ne ""} {
        try {
            set rows [cells::call $cell datasheet_rows $predictions $results $signoff]
        } trap {CISIZER PLACE} message {
            return -code error "$signoffFile: $message"
        }
    }

    set lines [list "# [cells::call $cell title] datasheet" "" \
        "Made by `bin/cisizer report -predictions $predictionsName -results $resultsName -signoff $signoffName`. Do not edit." \
        "" \
        "The predictions come from `bin/cisizer size` and the schematic figures from `bin/cisizer check`, at the corner that ends each condition. Each error is that of the prediction against the schematic figure, in percent of that figure. The predicted supply current is the sum of the branch currents, which is the same at every corner."]
    if {$signoff eq ""} {
        lappend lines "" "Signoff has not run, so the datasheet holds no extracted figure ($signoffName is missing)." \
            "" "## Figures with a prediction" "" \
            {*}[table {Figure Condition Predicted Schematic Error} [cells::call $cell datasheet_rows $predictions $results {}]] \
            {*}$candidates
        return "[join $lines \n]\n"
    }

    lappend lines "" \
        "The extracted figures come from `signoff run signoff/$cell.toml` on the drawn layout. Each is the worst case of its budget row, at the corner, bias and statistic given beside it, so it carries no error against a prediction made at [dict get $results corner]. A figure that signoff measures at one bias stands beside the code of that bias only. [verdict_text $signoff]" \
        "" "## Figures with a prediction" "" \
        {*}[table {Figure Condition Predicted Schematic Error Extracted "Extracted at" Limit} $rows] \
        "" "## Figures without a prediction" "" \
        {*}[table {Figure Extracted "Extracted at" Limit} [unpredicted_rows $cell $signoff]] \
        {*}$candidates
    return "[join $lines \n]\n"
}

proc cisizer::report::run {spec cell predictionsFile resultsFile signoffFile out} {
    set text [text $spec $cell $predictionsFile $resultsFile $signoffFile]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "report: wrote $out"
}

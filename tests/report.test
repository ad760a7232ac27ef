# Datasheet

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set cases [file join $root tests cases]
set spec [cisizer::spec::read [file join $root spec cccfoa.spec]]

set predictions [makeFile {set predictions {
    cccii {
        codes {
            0  {i0_ua 1 n_half_us 26.5 p_half_us 20.4 rx_kohm 21.36 rz_mohm 500}
            8  {i0_ua 13 n_half_us 148.4 p_half_us 129.9 rx_kohm 3.593 rz_mohm 188.9}
            15 {i0_ua 23.5 n_half_us 238.4 p_half_us 200 rx_kohm 2.281 rz_mohm 60}
        }
        alpha 1
        supply_ua {i0_ua 23.5 total 118.7 branches {}}
    }
}} predictions_case.tcl]

set results [makeFile {set results {
    cccii {
        corner tt
        codes {
            0  {i0_ua 1 n_half_us 28.55 p_half_us 21.53 rx_kohm 19.86 alpha 0.9968 rz_mohm 400}
            8  {i0_ua 13 n_half_us 149.3 p_half_us 129.6 rx_kohm 3.634 alpha 0.9963 rz_mohm 159.8}
            15 {i0_ua 23.5 n_half_us 208.8 p_half_us 183.5 rx_kohm 2.561 alpha 0.9961 rz_mohm 50}
        }
        supply {corner ff_cold code 15 i0_ua 23.5 ua 120.2}
    }
}} results_case.tcl]

# Write the datasheet's text for one signoff report of tests/cases
proc datasheet {case} {
    global cases predictions results spec
    puts "report test: $case"
    cisizer::report::text $spec cccii $predictions $results [file join $cases $case]
}

# Return the error of the report step for one case, without its file name
proc refusal {case} {
    global cases
    if {![catch {datasheet $case} message]} {
        return "no error"
    }
    set file [file join $cases $case]
    if {[string first $file $message] == 0} {
        return [string range $message [string length $file] end]
    }
    return $message
}

proc cells_of {line} {
    lmap cell [split [string trim $line |] |] {string trim $cell}
}

# Return the cells of the table row whose first two cells match
proc row_of {text figure condition} {
    foreach line [split $text \n] {
        set cells [cells_of $line]
        if {[lindex $cells 0] eq $figure && [string match $condition [lindex $cells 1]]} {
            return $cells
        }
    }
    return "no row $figure $condition"
}

# Return the header cells of every table
proc headers_of {text} {
    set headers {}
    set previous ""
    foreach line [split $text \n] {
        if {[string match "|---*" $line]} {
            lappend headers [cells_of $previous]
        }
        set previous $line
    }
    return $headers
}

# tables of a whole passing run
test report-1.1 {the datasheet names the command that made it} {
    set text [datasheet report_pass.json]
    string match "*Made by `bin/cisizer report -predictions *predictions_case.tcl -results *results_case.tcl -signoff tests/cases/report_pass.json`*" \
        [join [lrange [split $text \n] 0 3] \n]
} 1

test report-1.2 {the tables keep the error beside the schematic figure and none beside an extracted one} {
    headers_of [datasheet report_pass.json]
} {{Figure Condition Predicted Schematic Error Extracted {Extracted at} Limit} {Figure Extracted {Extracted at} Limit}}

test report-1.3 {no cell right of a 3-sigma figure is an error} {
    set text [datasheet report_pass.json]
    set found {}
    foreach line [split $text \n] {
        set cells [cells_of $line]
        set at [lsearch -glob $cells "*3sigma*"]
        if {$at >= 0} {
            lappend found [lindex $cells 0] [lsearch -glob [lrange $cells $at end] "*%"]
        }
    }
    set found
} {alpha -1 {input offset, V(X) - V(Y) (mV)} -1 {DC current out of Z over I0, X unloaded} -1}

test report-1.4 {a row holds the prediction, the schematic figure and the error} {
    set text [datasheet report_pass.json]
    row_of $text "R_X (kΩ)" "code 15*"
} {{R_X (kΩ)} {code 15, I0 = 23.5 uA, tt} 2.281 2.561 {-10.9 %} {} {} {}}

test report-1.5 {alpha stands at code 0 only, where signoff measured it} {
    set text [datasheet report_pass.json]
    lmap code {0 8 15} {lrange [row_of $text alpha "code $code,*"] 5 7}
} {{0.97 {tt ibias=1u, 3sigma of 30 samples} {at least 0.96, at most 1.04}} {{} {} {}} {{} {} {}}}

test report-1.6 {R_Z stands at code 15 only, where signoff measured it} {
    set text [datasheet report_pass.json]
    lmap code {0 8 15} {lrange [row_of $text "Z output resistance (MΩ)" "code $code,*"] 2 7}
} {{500 400 {+25.0 %} {} {} {}} {188.9 159.8 {+18.2 %} {} {} {}} {60 50 {+20.0 %} 40 {ss_hot ibias=23.5u} {at least 15}}}

test report-1.7 {the R_X ratio is taken between the lowest and highest code} {
    set text [datasheet report_pass.json]
    lrange [row_of $text "R_X ratio" *] 1 7
} {{code 0 over code 15, tt} 9.364 7.755 {+20.8 %} 7.5 ff_cold {at least 5}}

test report-1.8 {the supply row names the corner of its schematic figure} {
    row_of [datasheet report_pass.json] "supply current (uA)" *
} {{supply current (uA)} {code 15, I0 = 23.5 uA, ff_cold} 118.7 120.2 {-1.2 %} 120 {ff_cold ibias=23.5u} {at most 130}}

test report-1.9 {rows with no prediction have their own table} {
    set text [datasheet report_pass.json]
    lmap figure {{input offset, V(X) - V(Y) (mV)} {headroom, least V_DS of the Y-branch source and sink, M3, M4 and the Z cascodes (V)}} {
        lrange [row_of $text $figure *] 1 end
    }
} {{9.3 {tt ibias=1u, 3sigma of 30 samples} {at least -12, at most 12}} {0.33 {ss_cold ibias=23.5u} {at least 0.3}}}

test report-1.10 {a whole passing run is signed off} {
    string match "*(SIGNOFF PASS), so the extracted figures are signed off.*" [datasheet report_pass.json]
} 1

# verdicts that sign nothing off
test report-2.1 {a partial run is called partial and not signed off} {
    set text [datasheet report_partial.json]
    list [string match "*The signoff run was partial (SIGNOFF PARTIAL) and left out lock, drc, lvs, pex, lef, rebuilt, goals and faults, so the extracted figures are not signed off.*" $text] \
        [string match "*are signed off*" $text] [lrange [row_of $text alpha "code 0,*"] 5 5]
} {1 0 0.97}

test report-2.2 {a failed run names the failed check} {
    set text [datasheet report_fail.json]
    list [string match "*Signoff failed (SIGNOFF FAIL in drc), so the extracted figures are not signed off.*" $text] \
        [string match "*are signed off*" $text]
} {1 0}

test report-2.3 {a missing signoff report gives no extracted column, never a zero} {
    set text [datasheet no_report.json]
    list [headers_of $text] [string match "*Signoff has not run, so the datasheet holds no extracted figure*" $text]
} {{{Figure Condition Predicted Schematic Error}} 1}

# reports that the report step refuses
test report-3.1 {a report that does not parse fails and names the file} {
    refusal report_not_json.json
} {: not a signoff report, it does not parse as JSON}

test report-3.2 {a report without figures fails} {
    refusal report_no_figures.json
} {: not a signoff report, it has no figures}

test report-3.3 {a report without a verdict fails} {
    refusal report_no_verdict.json
} {: the report has no verdict}

test report-3.4 {a report with an unknown verdict fails} {
    refusal report_unknown_verdict.json
} {: verdict 'DONE' is none of PASS, OPEN, PARTIAL, FAIL}

test report-3.5 {a report without its spec section fails} {
    refusal report_no_spec.json
} {: the report has no spec section}

test report-3.6 {a shown budget row that the report lacks fails, naming the row} {
    refusal report_no_row.json
} {: budget row headroom is not in the report}

test report-3.7 {an older report of four rows fails at its first missing row} {
    refusal signoff_report.json
} {: budget row offset is not in the report}

test report-3.8 {a shown row without its figure fails, naming the row} {
    refusal report_no_figure.json
} {: budget row zout has no figure spec.zout (its item is 'fail')}

test report-3.9 {a garbled figure fails} {
    refusal report_garbled_figure.json
} {: figure spec.alpha is 'high', not a number}

test report-3.10 {a row whose text cannot be read fails} {
    refusal report_garbled_text.json
} {: budget row rx_ratio: cannot read signoff's text 'met at every corner'}

test report-3.11 {a row in another unit fails} {
    refusal report_wrong_unit.json
} {: budget row zout is in 'kOhm', the datasheet expects 'MOhm'}

test report-3.12 {a figure at a bias of no code fails, never goes beside another code} {
    refusal report_other_bias.json
} {: budget row alpha was measured at ibias=5u, the I0 of no code in the results}

test report-3.13 {a supply figure at another bias than the schematic's fails} {
    refusal report_supply_bias.json
} {: budget row supply was measured at ibias=1u, the schematic at I0 = 23.5 uA}

test report-3.14 {incomplete results fail} {
    set file [makeFile {set results {cccii {corner tt codes {0 {i0_ua 1 rx_kohm 19.86}}}}} results_short.tcl]
    catch {cisizer::report::text $spec cccii $predictions $file [file join $cases report_pass.json]} message
    string match "$file: results of cccii are incomplete or garbled*" $message
} 1

# the buffer
set bufferPredictions [makeFile {set predictions {
    bobuf {
        corner tt
        sizing_corner ss_hot
        gain_wp 0.9948
        gain_wn -0.9897
        gm_wp_us 101.7
        gm_wn_us 174.2
        bw_mhz {wp 17.42 wn 30.42 wn_inductor 42.85}
        offset_wp_mv -1.805
        offset_wn_mv -3.61
        supply_ua {total 47 branches {}}
        swing_wn_v 0.19
    }
}} predictions_bobuf_case.tcl]

set bufferResults [makeFile {set results {
    bobuf {
        corner tt
        gain_wp 0.995362
        gain_wn -0.990436
        gm_wp_us 102.352
        gm_wn_us 178.104
        bw {
            wp {load_pf 1 mhz 17.8993}
            wn {load_pf 1 mhz 30.6128}
            wn_inductor {load_pf 0.7 mhz 42.4175}
        }
        offset_wp_mv -1.63519
        offset_wn_mv -3.21009
        supply {corner ff_cold ua 48.184}
    }
}} results_bobuf_case.tcl]

proc buffer_datasheet {case} {
    global cases spec bufferPredictions bufferResults
    puts "report test: bobuf $case"
    cisizer::report::text $spec bobuf $bufferPredictions $bufferResults [file join $cases $case]
}

test report-4.1 {the buffer's open run puts the extracted figures beside the schematic ones and names the verdict} {
    set text [buffer_datasheet report_bobuf_open.json]
    list [headers_of $text] [string match "*Signoff stands open (SIGNOFF OPEN)*" $text] \
        [string match "*are signed off*" $text]
} {{{Figure Condition Predicted Schematic Error Extracted {Extracted at} Limit} {Figure Extracted {Extracted at} Limit}} 1 0}

test report-4.2 {the buffer's rows keep the sign of the W- gain and name the load of each bandwidth} {
    set text [buffer_datasheet report_bobuf_open.json]
    list [row_of $text "W- gain" tt] [row_of $text "-3 dB bandwidth (MHz)" "W- 0.7 pF, tt"] \
        [row_of $text "supply current (uA)" ff_cold] [row_of $text "W+ pair gm (uS)" tt]
} {{{W- gain} tt -0.9897 -0.9904 {-0.1 %} -0.9838 {tt, 3sigma of 30 samples} {at least -1.02, at most -0.98}} {{-3 dB bandwidth (MHz)} {W- 0.7 pF, tt} 42.85 42.42 {+1.0 %} 31 {ss_hot cload=0.7p} {at least 30}} {{supply current (uA)} ff_cold 47 48.18 {-2.5 %} 48.18 ff_cold {at most 50}} {{W+ pair gm (uS)} tt 101.7 102.4 {-0.6 %} {} {} {}}}

test report-4.4 {the buffer's gain error, which has no prediction, stands in the second table with its limit} {
    set text [buffer_datasheet report_bobuf_open.json]
    row_of $text "W- gain error from IN = VCM to VCM ± 0.3 V (%)" "*"
} {{W- gain error from IN = VCM to VCM ± 0.3 V (%)} -36.66 {ff_cold swing=-0.3} {at least -2, at most 2}}

test report-4.3 {the buffer without a signoff report says that signoff has not run} {
    string match "*Signoff has not run, so the datasheet holds no extracted figure*" [buffer_datasheet no_report.json]
} 1

test report-5.1 {a stretch row, which signoff gives as a note of the spec check, is read from its note} {
    set signoff [cisizer::report::read_signoff [file join $cases report_dac4_stretch.json] \
        [cisizer::cells::call dac4 shown]]
    dict get $signoff rows settle_0_15
} {value 0.015677314448 limit {at most 2} where {ff_cold code=0 next=15} ibias {} status met}

# Write a predictions file of the core with an inductor section
proc with_inductor {candidates} {
    global predictions
    set channel [open $predictions]
    set text [read $channel]
    close $channel
    set text [string map [list "\n\}\}" "\n    inductor {points {} supply_ua 158.8 candidates {$candidates}}\n\}\}"] "[string trimright $text]\}"]
    makeFile [string range $text 0 end-1] predictions_inductor.tcl
}

# Give the candidate lines of a candidates text, or the error
proc candidates_of {candidates} {
    global spec
    set file [with_inductor $candidates]
    if {[catch {cisizer::report::candidate_lines $spec $file} lines]} {
        return [string range $lines [string length $file] end]
    }
    return $lines
}

set steps {
    0.75 {i0_ua 12.25 supply_ua 139.1 tt {5.604 27.98} ss_hot {5.911 36.28} ff_cold {5.27 21.83}}
    1.0 {i0_ua 16 supply_ua 158.8 tt {6.578 19.9} ss_hot {6.952 25.05} ff_cold {6.187 15.88}}
    1.5 {i0_ua 23.5 supply_ua 198.1 tt {8.245 12.81} ss_hot {no operating point} ff_cold {7.746 1e6}}
}

test report-6.1 {the candidate table holds one row a step, with the ratio and the drive at each corner} {
    lrange [candidates_of $steps] end-2 end
} {{| 0.75 | 12.25 | 139.1 | 5.60, 28.0 | 5.91, 36.3 | 5.27, 21.8 |} {| 1 | 16 | 158.8 | 6.58, 19.9 | 6.95, 25.1 | 6.19, 15.9 |} {| 1.5 | 23.5 | 198.1 | 8.24, 12.8 | no operating point | 7.75, no ring |}}

test report-6.2 {predictions without an inductor give no candidate table} {
    cisizer::report::candidate_lines $spec $predictions
} {}

test report-6.3 {an inductor without candidates is refused} {
    candidates_of {}
} {: the inductor has no DAC step candidates, run bin/cisizer size}

test report-6.4 {a step without figures at a corner is refused} {
    candidates_of {1.0 {i0_ua 16 supply_ua 158.8 tt {6.578 19.9} ss_hot {6.952 25.05}}}
} {: the DAC step candidate of 1.0 uA has no figures at ff_cold}

test report-6.5 {a garbled drive is refused} {
    candidates_of {1.0 {i0_ua 16 supply_ua 158.8 tt {6.578 19.9x} ss_hot {6.952 25.05} ff_cold {6.187 15.88}}}
} {: the DAC step candidate of 1.0 uA has '6.578 19.9x' at tt, not a ratio and a drive}

test report-6.6 {a step without its supply is refused} {
    candidates_of {1.0 {i0_ua 16 tt {6.578 19.9} ss_hot {6.952 25.05} ff_cold {6.187 15.88}}}
} {: the DAC step candidate of 1.0 uA has no number supply_ua}

test report-6.7 {a step that is not a number is refused} {
    candidates_of {one {i0_ua 16 supply_ua 158.8 tt {6.578 19.9} ss_hot {6.952 25.05} ff_cold {6.187 15.88}}}
} {: a DAC step candidate is named 'one', not a step in uA}

test report-6.8 {the core's datasheet carries the candidate table after its figures} {
    set text [cisizer::report::text $spec cccii [with_inductor $steps] $results [file join $cases report_pass.json]]
    expr {[string first "## Figures without a prediction" $text] < [string first "## DAC step candidates" $text]}
} 1

cleanupTests

# Datasheet

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set signoff [file join $root tests cases signoff_report.json]

set predictions [makeFile {set predictions {
    codes {
        0  {i0_ua 1 n_half_us 26.5 p_half_us 20.4 rx_kohm 21.36 rz_mohm 500}
        15 {i0_ua 23.5 n_half_us 238.4 p_half_us 200 rx_kohm 2.281 rz_mohm 60}
    }
    alpha 1
    supply_ua {i0_ua 23.5 total 118.7 branches {}}
}} predictions_case.tcl]

set results [makeFile {set results {
    corner tt
    codes {
        0  {i0_ua 1 n_half_us 28.55 p_half_us 21.53 rx_kohm 19.86 alpha 0.9968 rz_mohm 400}
        15 {i0_ua 23.5 n_half_us 208.8 p_half_us 183.5 rx_kohm 2.561 alpha 0.9961 rz_mohm 50}
    }
    supply {corner ff_cold code 15 i0_ua 23.5 ua 120.2}
}} results_case.tcl]

# Return the cells of the table row whose first two cells match
proc row_of {text figure condition} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $figure && [string match $condition [lindex $cells 1]]} {
            return $cells
        }
    }
    return "no row $figure $condition"
}

test report-1.1 {the datasheet names the command that made it} {
    set text [cisizer::report::text $predictions $results $signoff]
    string match "*Made by `bin/cisizer report -predictions *predictions_case.tcl -results *results_case.tcl -signoff tests/cases/signoff_report.json`*" \
        [join [lrange [split $text \n] 0 3] \n]
} 1

test report-1.2 {a row holds the prediction, the schematic figure and the error} {
    set text [cisizer::report::text $predictions $results $signoff]
    row_of $text "R_X (kΩ)" "code 15*"
} {{R_X (kΩ)} {code 15, I0 = 23.5 uA, tt} 2.281 2.561 {-10.9 %} {not measured} {}}

test report-1.3 {an extracted figure comes with its corner and its error} {
    set text [cisizer::report::text $predictions $results $signoff]
    list [row_of $text "supply current (uA)" *] [lrange [row_of $text alpha "code 0*"] 5 6] \
        [lrange [row_of $text alpha "code 15*"] 5 6]
} {{{supply current (uA)} {I0 = 23.5 uA; predicted from the branch currents, simulated at ff_cold} 118.7 120.2 {-1.2 %} {120 (ff_cold ibias=23.5u)} {-1.1 %}} {{0.97 (tt ibias=1u, 3sigma of 30 samples)} {+3.1 %}} {{not measured} {}}}

test report-1.4 {the R_X ratio is taken between the lowest and highest code} {
    set text [cisizer::report::text $predictions $results $signoff]
    lrange [row_of $text "R_X ratio" *] 1 5
} {{code 0 over code 15, tt} 9.364 7.755 {+20.8 %} {7.5 (ff_cold)}}

test report-1.5 {R_Z has a row at each code with the error of its prediction} {
    set text [cisizer::report::text $predictions $results $signoff]
    list [lrange [row_of $text "Z output resistance (MΩ)" "code 0*"] 2 4] \
        [lrange [row_of $text "Z output resistance (MΩ)" "code 15*"] 2 6]
} {{500 400 {+25.0 %}} {60 50 {+20.0 %} {40 (ss_hot ibias=23.5u)} {+50.0 %}}}

test report-2.1 {a missing signoff report gives the 'not run' column, never a zero} {
    set text [cisizer::report::text $predictions $results [file join $root tests cases no_report.json]]
    set cells {}
    foreach line [split $text \n] {
        if {[string match "| *" $line] && ![string match "| Figure *" $line]} {
            lappend cells [lindex [split $line |] 6]
        }
    }
    lsort -unique $cells
} {{ not run }}

test report-2.2 {a garbled signoff report fails and names the file} {
    set file [makeFile "\{\"figures\": \{\"spec.alpha\": 0.97" garbled.json]
    catch {cisizer::report::text $predictions $results $file} message
    string range $message [string length $file] end
} {: not a signoff report, it does not parse as JSON}

test report-2.3 {a signoff report without figures fails} {
    set file [makeFile {{"name": "cccii"}} no_figures.json]
    catch {cisizer::report::text $predictions $results $file} message
    string range $message [string length $file] end
} {: not a signoff report, it has no figures}

test report-2.4 {a garbled signoff figure fails} {
    set file [makeFile {{"figures": {"spec.alpha": "high"}}} bad_figure.json]
    catch {cisizer::report::text $predictions $results $file} message
    string range $message [string length $file] end
} {: figure spec.alpha is 'high', not a number}

test report-2.5 {incomplete results fail} {
    set file [makeFile {set results {corner tt codes {0 {i0_ua 1 rx_kohm 19.86}}}} results_short.tcl]
    catch {cisizer::report::text $predictions $file $signoff} message
    string match "$file: results are incomplete or garbled*" $message
} 1

cleanupTests

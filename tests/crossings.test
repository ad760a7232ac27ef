# Crossings judge

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]

# Judge a bench output and give its pass flag and problem count
proc verdict {output} {
    set result [crossings::judge $output]
    list [dict get $result pass] [llength [dict get $result problems]]
}

set met {row rx_ratio, met on the schematic: 7.082502 (at least 5) at ff_cold; 4 values from 7.0825 to 7.9565}
set missed {row zout, missed on the schematic: 12.1 (at least 15) at ss_hot_bcs; 4 values from 12.1 to 80}

test crossings-1.1 {a met row passes} -body {
    verdict "rx tt: ratio=7.6797\n$met\nNot a sign-off."
} -result {1 0}

test crossings-1.2 {a missed row fails} -body {
    verdict "$missed\nNot a sign-off."
} -result {0 1}

test crossings-1.3 {a missed row fails after a met one and before it} -body {
    list [verdict "$met\n$missed"] [verdict "$missed\n$met"]
} -result {{0 1} {0 1}}

test crossings-1.4 {a row neither met nor missed fails} -body {
    verdict "$met\nrow phase, skipped on the schematic: no value"
} -result {0 1}

test crossings-1.5 {an unread row line fails} -body {
    verdict "$met\nrow phase met 0.2"
} -result {0 1}

test crossings-1.6 {an output with no row fails} -body {
    verdict "rx tt: ratio=7.6797\nNot a sign-off."
} -result {0 1}

test crossings-1.7 {an empty output fails} -body {
    verdict ""
} -result {0 1}

test crossings-1.8 {a line that only mentions a row is not a row line} -body {
    verdict "$met\nrows checked: 1"
} -result {1 0}

test crossings-1.9 {a met row of the extracted netlist passes} -body {
    verdict "row zout, met: 58.98671 MOhm (at least 15) at ss_hot_bcs ibias=23.5u; 4 values from 58.987 to 90.625"
} -result {1 0}

test crossings-1.10 {a missed row of the extracted netlist fails} -body {
    verdict "row zout, missed: 12.1 MOhm (at least 15) at ss_hot_bcs ibias=23.5u; 4 values from 12.1 to 90.625"
} -result {0 1}

test crossings-1.11 {the judge names the row and its verdict} -body {
    dict get [crossings::judge "$met\n$missed"] rows
} -result {rx_ratio met zout missed}

cleanupTests

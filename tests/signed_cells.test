# Signed-cells gate of CI

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts signed_cells.tcl]
set cases [file join $root tests cases signed]

# Run the gate on cases
proc gate {args} {
    global cases
    lindex [signed::judge [lmap name $args {file join $cases $name}]] 1
}

test signed-1.1 {a report with the verdict PASS passes} -body {
    gate pass.json
} -result 0

test signed-1.2 {an OPEN or a FAIL verdict fails} -body {
    list [gate open.json] [gate fail.json]
} -result {1 1}

test signed-1.3 {one report that is not signed fails the gate, after a signed one and before it} -body {
    list [gate pass.json open.json] [gate open.json pass.json]
} -result {1 1}

test signed-1.4 {a PASS inside a check does not stand for the report's own OPEN verdict} -body {
    gate open_nested_pass.json
} -result 1

test signed-1.5 {a missing report fails} -body {
    list [gate pass.json missing.json] [gate missing.json]
} -result {1 1}

test signed-1.6 {a garbled report, a report that is not an object and one without a verdict fail} -body {
    list [gate garbled.json] [gate array.json] [gate no_verdict.json]
} -result {1 1 1}

test signed-1.7 {no report named fails} -body {
    gate
} -result 1

test signed-1.8 {the gate names each report with its verdict and ends with its own} -body {
    lindex [signed::judge [list [file join $cases open.json] [file join $cases pass.json]]] 0
} -match glob -result {{signed cells: */open.json: verdict OPEN, not PASS} {signed cells: */pass.json: verdict PASS} {signed cells: FAIL}}

test signed-1.9 {the script exits 1 on an OPEN report and 0 on a PASS one} -body {
    set script [file join $::root scripts signed_cells.tcl]
    set open [catch {exec [info nameofexecutable] $script [file join $cases open.json]}]
    set pass [catch {exec [info nameofexecutable] $script [file join $cases pass.json]}]
    list $open $pass
} -result {1 0}

cleanupTests

# Signed-cells gate

package require json

namespace eval signed {}

# Read a report's verdict
proc signed::verdict {file} {
    if {![file exists $file]} {
        return -code error "$file: no signoff report"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![string match "\{*" [string trimleft $text]]
        || [catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        return -code error "$file: not a signoff report, it does not parse as JSON"
    }
    if {![dict exists $report verdict]} {
        return -code error "$file: the report has no verdict"
    }
    return [dict get $report verdict]
}

# Judge every report
proc signed::judge {files} {
    set lines {}
    set status 0
    if {![llength $files]} {
        return [list [list "signed cells: no report named"] 1]
    }
    foreach file $files {
        if {[catch {verdict $file} verdict]} {
            lappend lines "signed cells: $verdict"
            set status 1
        } elseif {$verdict ne "PASS"} {
            lappend lines "signed cells: $file: verdict $verdict, not PASS"
            set status 1
        } else {
            lappend lines "signed cells: $file: verdict PASS"
        }
    }
    lappend lines [expr {$status ? "signed cells: FAIL" : "signed cells: PASS"}]
    list $lines $status
}

# signoff exits 0 on an OPEN verdict, so CI reads each report's own verdict here
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [signed::judge $argv] lines status
    puts [join $lines \n]
    exit $status
}

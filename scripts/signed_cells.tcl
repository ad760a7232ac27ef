# Gate of CI on the cells that are signed off: each named signoff report must
# hold the verdict PASS. signoff exits 0 on an OPEN verdict, so CI reads it here.
#
#   tclsh scripts/signed_cells.tcl build/signoff/cccii/report.json ...
#
# Prints one line per report and exits 1 when any report is missing, does not
# parse, has no verdict or holds another verdict than PASS.

package require json

namespace eval signed {}

# Verdict of one report, or an error that names what is wrong with it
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

# Judge every report; returns the lines to print and the exit status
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [signed::judge $argv] lines status
    puts [join $lines \n]
    exit $status
}

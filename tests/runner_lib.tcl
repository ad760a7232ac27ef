# Test runner counting

namespace eval runner {
    variable summaryPattern \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
}

# Read the listed misses, one test name a line
proc runner::read_misses {path} {
    set names {}
    if {![file exists $path]} {
        return $names
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^\S+} $line name
        lappend names $name
    }
    return $names
}

# Count one test file's results from its output and exit status
proc runner::tally {output {status 0}} {
    variable summaryPattern
    set passed 0
    set skipped 0
    set failed 0
    set summaries 0
    set problems {}
    set failedNames {}
    set skippedNames {}

    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set failedNames $name 1
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> name]} {
            dict set skippedNames $name 1
        } elseif {[regexp {^\S+:\s+Total\M} $line]} {
            if {[regexp $summaryPattern $line -> total p s f]
                    && $total == $p + $s + $f} {
                incr passed $p
                incr skipped $s
                incr failed $f
                incr summaries
            } else {
                lappend problems "unreadable summary line: $line"
            }
        }
    }

    if {$summaries == 0 && [llength $problems] == 0} {
        lappend problems "no summary line"
    }
    if {$status != 0} {
        lappend problems "exited with status $status"
    }
    dict create passed $passed skipped $skipped failed $failed \
        failedNames [dict keys $failedNames] \
        skippedNames [dict keys $skippedNames] problems $problems
}

# Score a tally, setting listed misses apart
proc runner::score {tally misses} {
    set listed {}
    foreach name [concat [dict get $tally failedNames] [dict get $tally skippedNames]] {
        if {$name in $misses} {
            lappend listed $name
        }
    }

    # A skipped test fails unless it is listed. The listed names can never
    # take more than the summary counted, in case a name was printed twice.
    set missed [expr {[dict get $tally failed] + [dict get $tally skipped]}]
    set listedCount [expr {min([llength $listed], $missed)}]
    set failed [expr {$missed - $listedCount + [llength [dict get $tally problems]]}]
    dict create passed [dict get $tally passed] failed $failed \
        listed [lrange $listed 0 [expr {$listedCount - 1}]]
}

# Add one file's score to the running totals
proc runner::add {totals score} {
    dict create \
        passed [expr {[dict get $totals passed] + [dict get $score passed]}] \
        failed [expr {[dict get $totals failed] + [dict get $score failed]}] \
        listed [concat [dict get $totals listed] [dict get $score listed]]
}

proc runner::empty {} {
    dict create passed 0 failed 0 listed {}
}

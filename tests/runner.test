# Test runner counting

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] runner_lib.tcl]

set failingOutput [join {
    "==== spec-1.2 reads a corner FAILED"
    "==== Contents of test case:"
    "==== spec-1.2 FAILED"
    "==== spec-1.5 FAILED"
    "spec.test:\tTotal\t5\tPassed\t3\tSkipped\t0\tFailed\t2"
} \n]
set passingOutput "gmid.test:\tTotal\t4\tPassed\t4\tSkipped\t0\tFailed\t0\n"
set skippingOutput [join {
    "++++ bench-2.1 SKIPPED: ngspice"
    "++++ bench-2.2 SKIPPED: ngspice"
    "bench.test:\tTotal\t3\tPassed\t1\tSkipped\t2\tFailed\t0"
} \n]

proc scoreOf {output {status 0} {misses {}}} {
    runner::score [runner::tally $output $status] $misses
}

proc totalOf {args} {
    set totals [runner::empty]
    foreach output $args {
        set totals [runner::add $totals [scoreOf $output]]
    }
    list [dict get $totals passed] [dict get $totals failed]
}

test runner-1.1 {a file with failures counts them} {
    set score [scoreOf $failingOutput]
    list [dict get $score passed] [dict get $score failed]
} {3 2}

test runner-1.2 {a passing file counts no failure} {
    set score [scoreOf $passingOutput]
    list [dict get $score passed] [dict get $score failed]
} {4 0}

test runner-1.3 {totals do not depend on the order of the files} {
    list [totalOf $failingOutput $passingOutput] [totalOf $passingOutput $failingOutput]
} {{7 2} {7 2}}

test runner-1.4 {a garbled summary line counts as a failure} {
    set output "spec.test:\tTotal\t5\tPassed\tthree\tSkipped\t0\tFailed\n"
    set tally [runner::tally $output]
    list [dict get [runner::score $tally {}] failed] [llength [dict get $tally problems]]
} {1 1}

test runner-1.5 {a summary whose counts do not add up counts as a failure} {
    dict get [scoreOf "spec.test:\tTotal\t9\tPassed\t3\tSkipped\t0\tFailed\t0\n"] failed
} 1

test runner-1.6 {output with no summary line counts as a failure} {
    dict get [scoreOf "can't read \"sizes\": no such variable\n"] failed
} 1

test runner-1.7 {a non-zero exit counts as a failure after a clean summary} {
    dict get [scoreOf $passingOutput 1] failed
} 1

test runner-1.8 {skipped tests fail unless listed as misses} {
    set plain [scoreOf $skippingOutput]
    set listed [scoreOf $skippingOutput 0 {bench-2.2}]
    list [dict get $plain failed] [dict get $listed failed] [dict get $listed listed]
} {2 1 bench-2.2}

test runner-1.9 {a listed miss that fails is set apart} {
    set score [scoreOf $failingOutput 0 {spec-1.5 gmid-3.1}]
    list [dict get $score passed] [dict get $score failed] [dict get $score listed]
} {3 1 spec-1.5}

test runner-1.10 {the misses file skips comments and blank lines} -setup {
    set path [makeFile "# known misses\n\nbench-2.2  needs the 300-sample run\nspec-1.5\n" misses_trial.txt]
} -body {
    runner::read_misses $path
} -cleanup {
    removeFile misses_trial.txt
} -result {bench-2.2 spec-1.5}

test runner-1.11 {a missing misses file lists nothing} {
    runner::read_misses [file join [temporaryDirectory] no_such_misses.txt]
} {}

cleanupTests

# Unit test runner

set testDir [file dirname [file normalize [info script]]]
source [file join $testDir runner_lib.tcl]
cd [file dirname $testDir]

# Run one test file under the runner's own tcltest settings
if {[lindex $argv 0] eq "--child"} {
    package require tcltest
    file mkdir build/tests
    tcltest::configure -verbose {body error skip} -testdir $testDir \
        -tmpdir [file normalize build/tests]
    set file [lindex $argv 1]
    set argv {}
    set argc 0
    source $file
    exit 0
}

# Pick the test files
if {[llength $argv]} {
    set files [lmap file $argv {file normalize $file}]
} else {
    set files [lsort [glob -nocomplain -directory $testDir *.test]]
}
set misses [runner::read_misses [file join $testDir misses.txt]]
set totals [runner::empty]

# Run each file in a tclsh of its own, echoing its output as it comes
foreach file $files {
    set name [file tail $file]
    puts "=== $name"
    flush stdout
    set pipe [open |[list [info nameofexecutable] [info script] --child $file 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
            puts "$name: $message"
        }
    }

    set tally [runner::tally $output $status]
    foreach problem [dict get $tally problems] {
        puts "$name: $problem"
    }
    set score [runner::score $tally $misses]
    set totals [runner::add $totals $score]
    puts "--- $name: passed [dict get $score passed],\
        failed [dict get $score failed], listed [llength [dict get $score listed]]"
}

# Report the totals
set passed [dict get $totals passed]
set failed [dict get $totals failed]
set listed [dict get $totals listed]
puts ""
if {[llength $files] == 0} {
    puts "no test file under $testDir"
}
if {[llength $listed]} {
    puts "listed misses"
    foreach name $listed {
        puts "  $name"
    }
}
puts "listed misses: [llength $listed]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed + $failed + [llength $listed] == 0}]

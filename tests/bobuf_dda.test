# Kick judge of the two-stage W- study

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kick]

# Judge one log and give the status and the printed verdict
proc judge {name} {
    global root cases
    set script "source [file join $root scripts bobuf_dda common.sh]; judge_kick [file join $cases $name]"
    set status 0
    if {[catch {exec bash -c $script} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex [dict get $options -errorcode] 2]
        set output [string map [list "\nchild process exited abnormally" ""] $output]
    }
    list $status $output
}

test bobuf_dda-1.1 {a decaying kick holds} -body {
    judge decays.txt
} -result {0 {ring ratio 9.318398e-09, decays}}

test bobuf_dda-1.2 {a growing kick rings} -body {
    judge rings.txt
} -result {2 {ring ratio 1.293899e+01, rings}}

test bobuf_dda-1.3 {a ratio at the limit holds and one just past it rings} -body {
    list [lindex [judge at_limit.txt] 0] [lindex [judge past_limit.txt] 0]
} -result {0 2}

test bobuf_dda-1.4 {an aborted run fails, although it prints a ratio of 0} -body {
    judge aborted.txt
} -result {1 {FAILED RUN, Timestep too small; time = 6.21674e-06}}

test bobuf_dda-1.5 {a log without a ratio fails} -body {
    lindex [judge no_ratio.txt] 0
} -result 1

test bobuf_dda-1.6 {a garbled ratio fails} -body {
    lindex [judge garbled.txt] 0
} -result 1

test bobuf_dda-1.7 {two ratios in one log fail} -body {
    lindex [judge two_ratios.txt] 0
} -result 1

test bobuf_dda-1.8 {a missing log fails} -body {
    lindex [judge missing.txt] 0
} -result 1

# Write one sizing's buffer from the stand-in study folder in tests/cases
proc write {sizing} {
    global root
    set here [file join $root tests cases write_buffer]
    set script "here=$here; source [file join $root scripts bobuf_dda common.sh]; write_buffer $sizing dut"
    if {[catch {exec bash -c $script} output]} {
        return [list failed [lindex [split $output \n] 0]]
    }
    return $output
}

test bobuf_dda-2.1 {a sizing without a netlist line gets bobuf_dda.spice, renamed} -body {
    write plain
} -result "* default netlist\n.subckt dut A B\nR1 A B 1\n.ends dut"

test bobuf_dda-2.2 {a sizing that names a netlist gets that one} -body {
    write named
} -result "* other netlist\n.subckt dut A B\nR2 A B 2\n.ends dut"

test bobuf_dda-2.3 {a named netlist that does not exist fails} -body {
    lindex [write missing] 0
} -result failed

test bobuf_dda-2.4 {a missing sizing fails} -body {
    lindex [write absent] 0
} -result failed

test bobuf_dda-2.5 {CLW adds its MIM to the named netlist} -body {
    write loaded
} -result "* other netlist\n.subckt dut A B\nR2 A B 2\nXCL WN VSS cap_cmim w={CLW} l={CLW}\n.ends dut"

cleanupTests

# Prediction check

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
source [file join $root tests steps_lib.tcl]
set spec [cisizer::spec::read [file join $root spec cccfoa.spec]]
set scratch [file join $root build tests check]
file delete -force $scratch
file mkdir $scratch

# Compare one figure at one code and return its error and verdict
proc judge {figure predicted simulated} {
    set predictions [dict create alpha 1.0 codes [dict create 0 \
        [dict create n_half_us 100 p_half_us 100 rx_kohm 10]]]
    set figures [dict create n_half_us 100 p_half_us 100 rx_kohm 10 alpha 1.0]
    if {$figure eq "alpha"} {
        dict set predictions alpha $predicted
    } else {
        dict set predictions codes 0 $figure $predicted
    }
    dict set figures $figure $simulated
    foreach row [cisizer::check::compare $predictions [dict create codes [dict create 0 $figures]]] {
        if {[dict get $row figure] eq $figure} {
            return [list [format %.2f [expr {100 * [dict get $row error]}]] [dict get $row ok]]
        }
    }
}

# Rows of one figure with the given errors at codes 0, 8 and 15
proc rows_with {errors} {
    lmap code {0 8 15} error $errors {
        dict create figure rx_kohm code $code error $error ok 1
    }
}

# Make a run folder whose log holds the given text, or no log at all
proc run_with {name text} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne "none"} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc figures_error {folder} {
    if {![catch {cisizer::check::figures $folder {rx_kohm alpha}} message]} {
        return "no error: $message"
    }
    string range $message [string length "run $folder: "] end
}

# tolerance of each figure, just inside and just past
test check-1.1 {total R_X 9.9 % off passes} {
    judge rx_kohm 10.99 10
} {9.90 1}

test check-1.2 {total R_X 10.1 % off fails} {
    judge rx_kohm 11.01 10
} {10.10 0}

test check-1.3 {total R_X 9.9 % low passes, 10.1 % low fails} {
    list [judge rx_kohm 9.01 10] [judge rx_kohm 8.99 10]
} {{-9.90 1} {-10.10 0}}

test check-1.4 {the n half 14.9 % off passes} {
    judge n_half_us 114.9 100
} {14.90 1}

test check-1.5 {the n half 15.1 % off fails} {
    judge n_half_us 115.1 100
} {15.10 0}

test check-1.6 {the p half 14.9 % low passes} {
    judge p_half_us 85.1 100
} {-14.90 1}

test check-1.7 {the p half 15.1 % low fails} {
    judge p_half_us 84.9 100
} {-15.10 0}

test check-1.8 {alpha 1.9 % off passes} {
    judge alpha 1.0 0.9814
} {1.90 1}

test check-1.9 {alpha 2.1 % off fails} {
    judge alpha 1.0 0.9794
} {2.10 0}

test check-1.10 {the error is taken against the simulated figure} {
    format %.4f [cisizer::check::relative_error 2.281 2.561]
} -0.1093

test check-1.11 {a simulated figure of 0 fails, never passes} -body {
    cisizer::check::relative_error 1 0
} -returnCodes error -result {simulated figure is 0, no relative error}

# worst case across the codes
test check-2.1 {the worst code is picked when it comes last} {
    dict get [cisizer::check::worst [rows_with {0.05 -0.02 -0.09}]] rx_kohm code
} 15

test check-2.2 {the worst code is picked when it comes first} {
    dict get [cisizer::check::worst [rows_with {-0.09 0.02 0.05}]] rx_kohm code
} 0

test check-2.3 {the worst code is picked in the middle, by size not sign} {
    dict get [cisizer::check::worst [rows_with {0.03 -0.07 0.06}]] rx_kohm code
} 8

test check-2.4 {one miss fails the check} {
    set rows [rows_with {0.01 0.02 0.03}]
    lset rows 1 [dict replace [lindex $rows 1] ok 0]
    list [cisizer::check::passed [rows_with {0.01 0.02 0.03}]] [cisizer::check::passed $rows]
} {1 0}

test check-2.5 {the printed comparison names the worst miss and ends in FAIL} {
    set predictions [dict create alpha 1.0 codes {0 {n_half_us 100 p_half_us 100 rx_kohm 12}}]
    set results [dict create codes {0 {n_half_us 100 p_half_us 100 rx_kohm 10 alpha 1.0}}]
    set lines [cisizer::check::summary $predictions $results]
    list [lindex $lines end] [lsearch -inline $lines "check: worst R_X*"]
} {{check: FAIL} {check: worst R_X at code 0: error +20.0 % (limit 10 %) MISS}}

# ngspice output
test check-3.1 {a run's figures are read from its log} {
    cisizer::check::figures [run_with good "Circuit: x\nac1.rx_kohm = 2.561048e+00\nalpha = 9.961847e-01\n"] {rx_kohm alpha}
} {rx_kohm 2.561048 alpha 0.9961847}

test check-3.2 {a missing ngspice output fails} {
    figures_error [run_with missing none]
} {no run.log, ngspice wrote no output}

test check-3.3 {an empty ngspice output fails} {
    figures_error [run_with empty ""]
} {run.log is empty}

test check-3.4 {a garbled value fails} {
    figures_error [run_with garbled "rx_kohm = 2.56e+0x\nalpha = 0.99\n"]
} {rx_kohm is '2.56e+0x', not a number}

test check-3.5 {a value that ngspice did not print fails} {
    figures_error [run_with short "rx_kohm = 2.5\n"]
} {run.log holds no value of alpha}

test check-3.6 {a value printed twice fails} {
    figures_error [run_with twice "rx_kohm = 2.5\nrx_kohm = 2.6\nalpha = 1\n"]
} {run.log holds rx_kohm more than once}

test check-3.7 {a run that exits with an error status fails} -body {
    cisizer::ngspice::check_log [run_with status "rx_kohm = 2.5\n"] 1 "rx_kohm = 2.5"
} -returnCodes error -match glob -result {*ngspice exited with status 1, see run.log}

# stale netlist
test check-4.1 {a netlist older than the sizes file fails and names it} {
    set sizes [makeFile "" stale_sizes.tcl]
    set netlist [makeFile "" stale_netlist.spice]
    file mtime $netlist [expr {[file mtime $sizes] - 10}]
    catch {cisizer::check::fresh $netlist $sizes} message
    string match "$netlist: netlist is older than the sizes file $sizes*" $message
} 1

test check-4.2 {a netlist as new as the sizes file passes} {
    set sizes [makeFile "" fresh_sizes.tcl]
    set netlist [makeFile "" fresh_netlist.spice]
    file mtime $netlist [file mtime $sizes]
    cisizer::check::fresh $netlist $sizes
} {}

test check-4.3 {a stale netlist ends the command with exit status 1 before any run} {
    set sizes [makeFile "" stale_sizes.tcl]
    set netlist [makeFile "" stale_netlist.spice]
    file mtime $netlist [expr {[file mtime $sizes] - 10}]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin cisizer] check \
            -sizes $sizes -netlist $netlist 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "cisizer: $netlist: netlist is older than*" $message]
} {1 1}

# predictions file
test check-5.1 {the check runs at the lowest, middle and highest code} {
    cisizer::check::codes $spec
} {0 1.0 8 13.0 15 23.5}

test check-5.2 {a predictions file without a code fails and names it} {
    set file [makeFile "set predictions {codes {0 {i0_ua 1 n_half_us 26.5 p_half_us 20.4 rx_kohm 21.36}} alpha 1 zout_mohm 60 supply_ua {corner ff_cold i0_ua 23.5 total 118.7}}" predictions_case.tcl]
    catch {cisizer::check::read_predictions $file {0 8 15}} message
    string range $message [string length $file] end
} {: predictions: no figures at code 8}

test check-5.3 {a garbled prediction fails} {
    set file [makeFile "set predictions {codes {0 {i0_ua 1 n_half_us 26.5x p_half_us 20.4 rx_kohm 21.36}} alpha 1 zout_mohm 60 supply_ua {corner ff_cold i0_ua 23.5 total 118.7}}" predictions_case.tcl]
    catch {cisizer::check::read_predictions $file {0}} message
    string range $message [string length $file] end
} {: predictions: codes.0.n_half_us: expected a number above 0, got '26.5x'}

test check-5.4 {a missing predictions file fails} {
    catch {cisizer::check::read_predictions [file join $scratch no_predictions.tcl] {0}} message
    string match "*no_predictions.tcl: predictions file not found" $message
} 1

test check-5.5 {the half sums read gm, gmb and gds of the NMOS and gm and gds of the PMOS} {
    set devices {M3A {type nmos} M3B {type nmos} M4A {type pmos} M4B {type pmos}}
    list [cisizer::check::half_expression $spec $devices n_half_us] \
        [llength [regexp -all -inline {\[g} [cisizer::check::half_expression $spec $devices p_half_us]]]
} {{(@n.x1.xm3a.nsg13_hv_nmos[gm] + @n.x1.xm3a.nsg13_hv_nmos[gmb] + @n.x1.xm3a.nsg13_hv_nmos[gds] + @n.x1.xm3b.nsg13_hv_nmos[gm] + @n.x1.xm3b.nsg13_hv_nmos[gmb] + @n.x1.xm3b.nsg13_hv_nmos[gds]) * 1e6} 4}

cleanupTests

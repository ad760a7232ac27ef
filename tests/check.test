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

# Compare one figure at one code and return its error in percent and verdict
proc judge {figure predicted simulated} {
    set predictions [dict create alpha 1.0 supply_ua {total 100} \
        codes {0 {n_half_us 100 p_half_us 100 rx_kohm 10 rz_mohm 100}}]
    set figures {n_half_us 100 p_half_us 100 rx_kohm 10 alpha 1.0 rz_mohm 100}
    set supply {code 0 ua 100}
    switch -- $figure {
        alpha {
            dict set predictions alpha $predicted
            dict set figures alpha $simulated
        }
        supply_ua {
            dict set predictions supply_ua total $predicted
            dict set supply ua $simulated
        }
        default {
            dict set predictions codes 0 $figure $predicted
            dict set figures $figure $simulated
        }
    }
    set results [dict create codes [dict create 0 $figures] supply $supply]
    foreach row [cisizer::check::compare cccii $predictions $results] {
        if {[dict get $row figure] eq $figure} {
            return [list [format %.2f [expr {100 * [dict get $row error]}]] [dict get $row ok]]
        }
    }
}

# Simulated figure that puts a prediction off by a given percent
proc off_by {predicted percent} {
    expr {$predicted / (1.0 + $percent / 100.0)}
}

# Judge a figure just inside and just past its limit on both sides
proc both_sides {figure predicted limit} {
    set inside [expr {$limit - 0.1}]
    set past [expr {$limit + 0.1}]
    lmap percent [list $inside $past -$inside -$past] {
        judge $figure $predicted [off_by $predicted $percent]
    }
}

# Rows of one figure with the given errors at codes 0, 8 and 15
proc rows_with {figure errors} {
    lmap code {0 8 15} error $errors {
        dict create figure $figure code $code error $error ok 1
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

# Copy the tool and its inputs into a scratch project, with a patch if any
proc project_copy {name {patch ""}} {
    global root scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {bin lib spec data} {
        file copy [file join $root $folder] $copy
    }
    if {$patch ne ""} {
        exec patch -d $copy -p1 -i [file join $root tests faults $patch]
    }
    return $copy
}

# Run size, netlist, bench and check in a scratch project
proc check_in {copy} {
    set here [pwd]
    cd $copy
    set status 0
    set failed [catch {
        foreach step {{size -cell cccii} {size -cell bobuf} {size -cell dac4} netlist bench} {
            puts "check test: bin/cisizer $step in [file tail $copy]"
            exec [info nameofexecutable] bin/cisizer {*}$step
        }
        exec [info nameofexecutable] bin/cisizer check -jobs 2
    } output options]
    cd $here
    if {$failed} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# tolerance of each figure, just inside and just past on both sides
test check-1.1 {total R_X 9.9 % off passes and 10.1 % fails, high and low} {
    both_sides rx_kohm 10 10
} {{9.90 1} {10.10 0} {-9.90 1} {-10.10 0}}

test check-1.2 {the n half 14.9 % off passes and 15.1 % fails, high and low} {
    both_sides n_half_us 100 15
} {{14.90 1} {15.10 0} {-14.90 1} {-15.10 0}}

test check-1.3 {the p half 14.9 % off passes and 15.1 % fails, high and low} {
    both_sides p_half_us 100 15
} {{14.90 1} {15.10 0} {-14.90 1} {-15.10 0}}

test check-1.4 {alpha 1.9 % off passes and 2.1 % fails, high and low} {
    both_sides alpha 1.0 2
} {{1.90 1} {2.10 0} {-1.90 1} {-2.10 0}}

test check-1.5 {R_Z 29.9 % off passes and 30.1 % fails, high and low} {
    both_sides rz_mohm 100 30
} {{29.90 1} {30.10 0} {-29.90 1} {-30.10 0}}

test check-1.6 {the supply 9.9 % off passes and 10.1 % fails, high and low} {
    both_sides supply_ua 118.6 10
} {{9.90 1} {10.10 0} {-9.90 1} {-10.10 0}}

test check-1.7 {an inverted current gain fails, though its magnitude is 0.99} {
    judge alpha 1.0 -0.99
} {-201.01 0}

test check-1.8 {the error is taken against the simulated figure} {
    format %.4f [cisizer::check::relative_error 2.281 2.561]
} -0.1093

test check-1.9 {a simulated figure of 0 fails, never passes} -body {
    cisizer::check::relative_error 1 0
} -returnCodes error -result {simulated figure is 0, no relative error}

# worst case across the codes, with the largest error first and last
test check-2.1 {the worst code of each figure is picked when it comes last} {
    lmap figure {rx_kohm n_half_us p_half_us alpha rz_mohm} {
        dict get [cisizer::check::worst [rows_with $figure {0.05 -0.02 -0.09}]] $figure code
    }
} {15 15 15 15 15}

test check-2.2 {the worst code of each figure is picked when it comes first} {
    lmap figure {rx_kohm n_half_us p_half_us alpha rz_mohm} {
        dict get [cisizer::check::worst [rows_with $figure {-0.09 0.02 0.05}]] $figure code
    }
} {0 0 0 0 0}

test check-2.3 {the worst code is picked in the middle, by size not sign} {
    lmap figure {rx_kohm n_half_us p_half_us alpha rz_mohm} {
        dict get [cisizer::check::worst [rows_with $figure {0.03 -0.07 0.06}]] $figure code
    }
} {8 8 8 8 8}

test check-2.4 {one miss fails the check} {
    set rows [rows_with rx_kohm {0.01 0.02 0.03}]
    lset rows 1 [dict replace [lindex $rows 1] ok 0]
    list [cisizer::check::passed [rows_with rx_kohm {0.01 0.02 0.03}]] [cisizer::check::passed $rows]
} {1 0}

test check-2.5 {the printed comparison names the worst miss and ends in FAIL} {
    set predictions [dict create alpha 1.0 supply_ua {total 100} \
        codes {0 {n_half_us 100 p_half_us 100 rx_kohm 12 rz_mohm 100}}]
    set results [dict create codes {0 {n_half_us 100 p_half_us 100 rx_kohm 10 alpha 1.0 rz_mohm 100}} \
        supply {code 0 ua 100}]
    set lines [cisizer::check::summary cccii $predictions $results]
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

# stale netlist and benches
test check-4.1 {a netlist or bench older than the sizes file fails and names it} {
    set sizes [makeFile "" stale_sizes.tcl]
    set netlist [makeFile "" stale_netlist.spice]
    set bench [makeFile "" stale_bench.sp]
    file mtime $netlist [expr {[file mtime $sizes] - 10}]
    catch {cisizer::check::fresh $sizes [list $netlist netlist netlist]} first
    file mtime $netlist [file mtime $sizes]
    file mtime $bench [expr {[file mtime $sizes] - 10}]
    catch {cisizer::check::fresh $sizes [list $netlist netlist netlist $bench bench bench]} second
    list [string match "$netlist: netlist is older than the sizes file $sizes, run bin/cisizer netlist" $first] \
        [string match "$bench: bench is older than the sizes file $sizes, run bin/cisizer bench" $second]
} {1 1}

test check-4.2 {a netlist and bench as new as the sizes file pass, a missing bench fails} {
    set sizes [makeFile "" fresh_sizes.tcl]
    set netlist [makeFile "" fresh_netlist.spice]
    file mtime $netlist [file mtime $sizes]
    set missing [file join $scratch no_bench.sp]
    catch {cisizer::check::fresh $sizes [list $netlist netlist netlist $missing bench bench]} message
    list [cisizer::check::fresh $sizes [list $netlist netlist netlist]] $message
} [list {} "[file join $scratch no_bench.sp]: bench not found"]

test check-4.3 {a stale netlist ends the command with exit status 1 before any run} {
    set sizes [makeFile "" stale_sizes.tcl]
    set netlist [makeFile "" stale_netlist.spice]
    file mtime $netlist [expr {[file mtime $sizes] - 10}]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin cisizer] check \
            -cell cccii -sizes $sizes -netlist $netlist 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "cisizer: $netlist: netlist is older than*" $message]
} {1 1}

# predictions file
test check-5.1 {the check runs at the lowest, middle and highest code} {
    cisizer::cells::cccii::codes $spec
} {0 1.0 8 9.0 15 16.0}

test check-5.2 {a predictions file without a code fails and names it} {
    set file [makeFile "set predictions {cccii {codes {0 {i0_ua 1 n_half_us 26.5 p_half_us 20.4 rx_kohm 21.36 rz_mohm 500}} alpha 1 supply_ua {i0_ua 23.5 total 118.7}}}" predictions_case.tcl]
    catch {cisizer::check::read_predictions $file cccii $spec} message
    string range $message [string length $file] end
} {: predictions of cccii: no figures at code 8}

test check-5.3 {a garbled prediction fails} {
    set file [makeFile "set predictions {cccii {codes {0 {i0_ua 1 n_half_us 26.5x p_half_us 20.4 rx_kohm 21.36 rz_mohm 500}} alpha 1 supply_ua {i0_ua 23.5 total 118.7}}}" predictions_case.tcl]
    catch {cisizer::check::read_predictions $file cccii $spec} message
    string range $message [string length $file] end
} {: predictions of cccii: codes.0.n_half_us: expected a number above 0, got '26.5x'}

test check-5.4 {a missing predictions file fails} {
    catch {cisizer::check::read_predictions [file join $scratch no_predictions.tcl] cccii $spec} message
    string match "*no_predictions.tcl: predictions file not found" $message
} 1

test check-5.5 {a prediction without R_Z fails} {
    set file [makeFile "set predictions {cccii {codes {0 {i0_ua 1 n_half_us 26.5 p_half_us 20.4 rx_kohm 21.36} 8 {} 15 {}} alpha 1 supply_ua {i0_ua 23.5 total 118.7}}}" predictions_case.tcl]
    catch {cisizer::check::read_predictions $file cccii $spec} message
    string range $message [string length $file] end
} {: predictions of cccii: codes.0.rz_mohm: expected a number above 0, got ''}

test check-5.6 {the half sums read gm, gmb and gds of the NMOS and gm and gds of the PMOS} {
    set devices {M3A {type nmos} M3B {type nmos} M4A {type pmos} M4B {type pmos}}
    list [cisizer::cells::cccii::half_expression $spec $devices n_half_us] \
        [llength [regexp -all -inline {\[g} [cisizer::cells::cccii::half_expression $spec $devices p_half_us]]]
} {{(@n.x1.xm3a.nsg13_hv_nmos[gm] + @n.x1.xm3a.nsg13_hv_nmos[gmb] + @n.x1.xm3a.nsg13_hv_nmos[gds] + @n.x1.xm3b.nsg13_hv_nmos[gm] + @n.x1.xm3b.nsg13_hv_nmos[gmb] + @n.x1.xm3b.nsg13_hv_nmos[gds]) * 1e6} 4}

# decks of the check from the bench decks
test check-6.1 {a run deck is the header, the bench, its probes after .control and the parameters before .end} {
    set deck "* bench\nR1 a 0 1\n.control\nop\n.endc\n.end\n"
    cisizer::check::compose {{* title} {.include cells.spice}} $deck {ibias 13u} {{print v(a)}}
} "* title\n.include cells.spice\n* bench\nR1 a 0 1\n.control\nprint v(a)\nop\n.endc\n.param ibias=13u\n.end\n"

test check-6.2 {a bench without .end, or without .control where probes go, fails} {
    list [catch {cisizer::check::compose {{* t}} "* bench\n.control\n.endc\n" {}} first] $first \
        [catch {cisizer::check::compose {{* t}} "* bench\nR1 a 0 1\n.end\n" {} {{op}}} second] $second
} {1 {the deck does not end with .end} 1 {the deck has no .control block for the probes}}

test check-6.3 {the header carries the corner's models, temperature and supply} {
    set header [cisizer::check::header $spec ff_cold title]
    list [lindex $header 0] [llength [lsearch -all -glob $header "*_bcs"]] \
        [lsearch -inline -glob $header ".lib *cornerMOShv.lib*"] [lrange $header 4 end]
} [list {* title} 2 ".lib [file join [cisizer::kit::models ihp-sg13g2] cornerMOShv.lib] mos_ff" \
    {{.temp -40} {.options seed=1 itl1=200 itl2=100} {.param vdd=3.6} {.include cells.spice}}]

test check-6.4 {the supply runs at the corner of the highest supply, picked in either order} {
    set reversed [dict replace $spec corners [dict create \
        ff_cold [dict get $spec corners ff_cold] tt [dict get $spec corners tt] \
        ss_hot [dict get $spec corners ss_hot]]]
    list [cisizer::check::highest_supply $spec] [cisizer::check::highest_supply $reversed]
} {ff_cold ff_cold}

# the check on the core as built, and on an inverted core
test check-7.1 {the check passes on the core as built and fails on invert_z, at alpha} -body {
    lassign [check_in [project_copy clean]] cleanStatus cleanOutput
    lassign [check_in [project_copy inverted invert_z.patch]] status output
    list $cleanStatus [lindex [split $cleanOutput \n] end] $status [lindex [split $output \n] end] \
        [llength [regexp -all -inline -line {^check: alpha .* MISS$} $output]]
} -output * -match glob -result {0 {check: PASS} 1 {check: FAIL} 3}

test check-7.2 {the check fails on swap_mobility, at both halves} -body {
    lassign [check_in [project_copy swapped swap_mobility.patch]] status output
    list $status [lindex [split $output \n] end] \
        [llength [regexp -all -inline -line {^check: n half .* MISS$} $output]] \
        [llength [regexp -all -inline -line {^check: p half .* MISS$} $output]]
} -output * -match glob -result {1 {check: FAIL} 3 3}

test check-7.3 {the check fails on gain_ratio at the W- gain, and passes the W- gm and bandwidths and W+} -body {
    lassign [check_in [project_copy narrow gain_ratio.patch]] status output
    list $status [lindex [split $output \n] end] \
        [llength [regexp -all -inline -line {^check: W- gain .* MISS$} $output]] \
        [llength [regexp -all -inline -line {^check: gm +W- .* MISS$} $output]] \
        [llength [regexp -all -inline -line {^check: bw +W- .* MISS$} $output]] \
        [llength [regexp -all -inline -line {^check: (W\+ gain|gm +W\+|bw +W\+) .* MISS$} $output]]
} -output * -match glob -result {1 {check: FAIL} 1 0 0 0}

cleanupTests

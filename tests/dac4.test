# Bias DAC cell

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root
set scratch [file join $root build tests dac4]
file delete -force $scratch
file mkdir $scratch

set spec [cisizer::spec::read spec/cccfoa.spec]

# Replace keys of the default specification, each given as a key path
proc with_keys {args} {
    global spec
    set changed $spec
    foreach {path value} $args {
        dict set changed {*}[split $path .] $value
    }
    return $changed
}

# Run the DAC's table check and return its message, or ok
proc tables_verdict {case} {
    if {[catch {cisizer::cells::dac4::check_tables $case case.spec data/gmid} message]} {
        return $message
    }
    return ok
}

# Count the devices whose key matches a value, by that value
proc tally {devices key {group ""}} {
    set counts {}
    dict for {name device} $devices {
        if {$group ne "" && [dict get $device group] ne $group} {
            continue
        }
        dict incr counts [dict get $device $key]
    }
    return $counts
}

# Count the unit legs on each steered node C0 to C3
proc steered_legs {devices} {
    set counts [tally $devices d cascp]
    lmap node {C0 C1 C2 C3} {
        expr {[dict exists $counts $node] ? [dict get $counts $node] : 0}
    }
}

# Size the DAC once for the tests that read its devices
puts "dac4 test: sizing the DAC from spec/cccfoa.spec"
set sized [cisizer::cells::dac4::cell $spec data/gmid]
set devices [dict get $sized devices]

# unit counts and hand predictions
# By hand with units of 1 uA: base 1, lsb 1, I_s 5 and IBUF 2, so the legs
# are 1 + 15 x 1 + 5 + 2 = 23.
test dac4-1.1 {the default specification takes base 1, lsb 1, I_s 5 and IBUF 2 units} {
    list [dict get $sized counts] [dict get $sized unit]
} {{base 1 lsb 1 stand 5 buffer 2} 1.0}

test dac4-1.2 {the default design has 23 unit legs, with the reference device 24 unit PMOS} {
    set units [tally $devices group]
    list [dict get $units unitp] [dict get $units cascp] [expr {[dict get $units unitp] - 1}]
} {24 24 23}

test dac4-1.3 {the size step prints 23 legs and the hand I0 and supply} -body {
    cisizer::cells::dac4::size $spec data/gmid
    return
} -match glob -output {size: units of 1 uA: base 1, lsb 1, I_s 5, IBUF 2, 23 legs in all
*size: code  0 I0 1.00 uA
size: code  8 I0 9.00 uA
size: code 15 I0 16.00 uA
size: supply 25.00 uA at every code*}

# By hand I0 is I_base + code I_lsb: 1, 9 and 16 uA, and the supply is
# the 23 legs and the two bias branches, 25 uA. At 2 units of base and LSB
# the legs are 2 + 15 x 2 + 5 + 2 = 39 and the supply 41 uA.
if {[catch {cisizer::cells::dac4::predict $spec $sized} predictions]} {
    puts "dac4 test: predict failed: $predictions"
    set predictions {}
}

test dac4-1.4 {I0 at codes 0, 8 and 15 is 1, 9 and 16 uA, the supply 25 uA} {
    list [lmap code {0 8 15} {dict get $predictions codes $code i0_ua}] [dict get $predictions supply_ua] \
        [dict get $predictions corner]
} {{1.0 9.0 16.0} 25.0 tt}

test dac4-1.5 {a base of 2 units and an LSB of 2 units give 2, 18 and 32 uA and a supply of 41 uA} -body {
    set case [with_keys dac.i_base_ua 2 dac.i_lsb_ua 2]
    set changed [cisizer::cells::dac4::predict $case [cisizer::cells::dac4::cell $case data/gmid]]
    list [lmap code {0 8 15} {dict get $changed codes $code i0_ua}] [dict get $changed supply_ua]
} -result {{2.0 18.0 32.0} 41.0}

test dac4-1.6 {the settle prediction is ln(100) times the node's C over the switch's gm} {
    set tau [expr {[dict get $predictions node_ff] * 1e-15 / ([dict get $predictions gm_us] * 1e-6)}]
    list [expr {abs([dict get $predictions settle_ns] - log(100.0) * $tau * 1e9) < 1e-9}] \
        [expr {[dict get $predictions settle_ns] > 0 && [dict get $predictions settle_ns] < 2000}]
} {1 1}

# device table
test dac4-2.1 {the steered nodes C0 to C3 carry 1, 2, 4 and 8 legs, the output one base leg} {
    list [steered_legs $devices] [dict get [tally $devices d cascp] I0]
} {{1 2 4 8} 1}

test dac4-2.2 {with an LSB of 2 units the steered nodes carry 2, 4, 8 and 16 legs} {
    steered_legs [dict get [cisizer::cells::dac4::cell [with_keys dac.i_lsb_ua 2] data/gmid] devices]
} {2 4 8 16}

test dac4-2.3 {I_s and IBUF take 5 and 2 legs} {
    set counts [tally $devices d cascp]
    list [dict get $counts IS] [dict get $counts IBUF]
} {5 2}

test dac4-2.4 {every unit leg and the reference device share one W/L, every cascode another} {
    list [lsort -unique [lmap {name device} $devices {
        if {[dict get $device group] ne "unitp"} continue
        list [dict get $device w] [dict get $device l]
    }]] [llength [lsort -unique [lmap {name device} $devices {
        if {[dict get $device group] ne "cascp"} continue
        list [dict get $device w] [dict get $device l]
    }]]]
} {{{4.05 6}} 1}

test dac4-2.5 {every unit leg is one finger and no netlist line holds m=} {
    set lines [lmap {name device} $devices {cisizer::netlist::device_line $name $device}]
    list [lsort -unique [lmap {name device} $devices {
        if {[dict get $device group] ni {unitp cascp}} continue
        dict get $device ng
    }]] [llength [lsearch -all -regexp $lines {\mm=}]] [llength $lines]
} {1 0 77}

# The reference is three parts in series of one W/L, which the bias sink
# repeats at L = 6 um: 4.0 x 6 / (8 x 3) = 1.0 um.
test dac4-2.6 {the reference and its copy are three series parts from NR down to VSS} {
    lmap name {MNR1 MNR2 MNR3 MNS1 MNS2 MNS3} {
        set device [dict get $devices $name]
        list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device w] [dict get $device l]
    }
} {{NR NR NR2 4.0 8} {NR2 NR NR3 4.0 8} {NR3 NR VSS 4.0 8} {NS NR NS2 4.0 8} {NS2 NR NS3 4.0 8} {NS3 NR VSS 4.0 8}}

test dac4-2.7 {the bias sink keeps the W/L of the series reference} {
    set part [dict get $devices MNR1]
    set sink [dict get $devices MNB]
    list [dict get $sink w] [dict get $sink l] \
        [expr {abs([dict get $sink w] / [dict get $sink l] - [dict get $part w] / (3.0 * [dict get $part l])) < 1e-9}]
} {1.0 6 1}

test dac4-2.8 {each bit switches its node to I0 through the inverted bit and to the dump through the bit} {
    lmap index {0 1 2 3} {
        list [dict get $devices MS${index}O d] [dict get $devices MS${index}O g] [dict get $devices MS${index}D d] \
            [dict get $devices MS${index}D g] [dict get $devices MI${index}P g] [dict get $devices MI${index}P d]
    }
} {{I0 N0 DUMP B0 B0 N0} {I0 N1 DUMP B1 B1 N1} {I0 N2 DUMP B2 B2 N2} {I0 N3 DUMP B3 B3 N3}}

# table checks of the specification
test dac4-3.1 {the default specification passes the DAC's table check} {
    tables_verdict $spec
} ok

test dac4-3.2 {a current of 1.5 units fails and names its key} {
    lmap path {dac.i_base_ua dac.i_lsb_ua i_s_ua buffer.ibuf_ua} {
        tables_verdict [with_keys $path 1.5]
    }
} {{case.spec: dac.i_base_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 1.5 uA} {case.spec: dac.i_lsb_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 1.5 uA} {case.spec: i_s_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 1.5 uA} {case.spec: buffer.ibuf_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 1.5 uA}}

test dac4-3.3 {a current of 0.99 units fails and names its key} {
    lmap path {dac.i_base_ua dac.i_lsb_ua i_s_ua buffer.ibuf_ua} {
        tables_verdict [with_keys $path 0.99]
    }
} {{case.spec: dac.i_base_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 0.99 uA} {case.spec: dac.i_lsb_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 0.99 uA} {case.spec: i_s_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 0.99 uA} {case.spec: buffer.ibuf_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 0.99 uA}}

test dac4-3.4 {a current of 2 units passes for each key} {
    lmap path {dac.i_base_ua dac.i_lsb_ua i_s_ua buffer.ibuf_ua} {
        tables_verdict [with_keys $path 2]
    }
} {ok ok ok ok}

test dac4-3.5 {with a unit of 0.5 uA, 1.5 uA passes as 3 units and 1.25 uA fails} {
    list [tables_verdict [with_keys dac.iref_ua 0.5 dac.i_base_ua 1.5]] \
        [tables_verdict [with_keys dac.iref_ua 0.5 dac.i_lsb_ua 1.25]]
} {ok {case.spec: dac.i_lsb_ua: expected a whole number of DAC units of dac.iref_ua (0.5 uA), got 1.25 uA}}

test dac4-3.6 {a current under half a unit, rounding to none, fails} {
    tables_verdict [with_keys i_s_ua 0.4]
} {case.spec: i_s_ua: expected a whole number of DAC units of dac.iref_ua (1 uA), got 0.4 uA}

test dac4-3.7 {a register of 5 bits fails and names dac.bits} {
    tables_verdict [with_keys dac.bits 5]
} {case.spec: dac.bits: expected the 4 bits that dac4 draws, got 5}

# check comparison
set handPredictions {corner tt codes {0 {i0_ua 1.0} 8 {i0_ua 9.0} 15 {i0_ua 16.0}} supply_ua 25.0 settle_ns 7.4}

# Make results with the given relative errors of I0 at each code and of the supply
proc results_off {errors} {
    global spec handPredictions
    set figures {}
    foreach code {0 8 15} {
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        dict set figures dc_$code i0_ua [expr {[dict get $handPredictions codes $code i0_ua] / (1.0 + $error)}]
    }
    set error [expr {[dict exists $errors supply] ? [dict get $errors supply] : 0.0}]
    dict set figures supply idd_ua [expr {[dict get $handPredictions supply_ua] / (1.0 + $error)}]
    cisizer::cells::dac4::results $spec $figures
}

# Compare one row off by a percent and return its error in percent and verdict
proc judge {where percent} {
    global handPredictions
    set figure [expr {$where eq "supply" ? "supply_ua" : "i0_ua"}]
    foreach row [cisizer::check::compare dac4 $handPredictions [results_off [list $where [expr {$percent / 100.0}]]]] {
        if {[dict get $row figure] eq $figure && ($figure eq "supply_ua" || [dict get $row code] == $where)} {
            return [list [format %.2f [expr {100 * [dict get $row error]}]] [dict get $row ok]]
        }
    }
    return "no row $figure at $where"
}

test dac4-4.1 {the comparison has I0 at codes 0, 8 and 15 and the supply at ff_cold, none off when matched} {
    set rows [cisizer::check::compare dac4 $handPredictions [results_off {}]]
    list [lmap row $rows {list [dict get $row figure] [dict get $row code]}] [cisizer::check::passed $rows]
} {{{i0_ua 0} {i0_ua 8} {i0_ua 15} {supply_ua ff_cold}} 1}

test dac4-4.2 {I0 4.9 % off passes and 5.1 % fails, high and low, at every code} {
    lmap code {0 8 15} {
        lmap percent {4.9 5.1 -4.9 -5.1} {judge $code $percent}
    }
} [lrepeat 3 {{4.90 1} {5.10 0} {-4.90 1} {-5.10 0}}]

test dac4-4.3 {the supply 9.9 % off passes and 10.1 % fails, high and low} {
    lmap percent {9.9 10.1 -9.9 -10.1} {judge supply $percent}
} {{9.90 1} {10.10 0} {-9.90 1} {-10.10 0}}

test dac4-4.4 {the worst I0 row is picked first, in the middle or last, of either sign} {
    lmap errors {{0 0.04 8 -0.02 15 0.01} {0 0.02 8 -0.04 15 0.01} {0 0.01 8 0.02 15 -0.04}
            {0 -0.01 8 0.04 15 -0.02} {0 -0.04 8 0.03 15 0.02}} {
        set row [dict get [cisizer::check::worst [cisizer::check::compare dac4 $handPredictions [results_off $errors]]] i0_ua]
        list [dict get $row code] [format %.2f [expr {100 * [dict get $row error]}]]
    }
} {{0 4.00} {8 -4.00} {15 -4.00} {8 4.00} {0 -4.00}}

test dac4-4.5 {one code past its limit fails the check while the worst line names it} {
    set lines [cisizer::check::summary dac4 $handPredictions [results_off {0 0.01 8 0.06 15 -0.02}]]
    list [lindex $lines end] [lsearch -inline $lines "check: worst I0*"] [lsearch -inline $lines "check: worst supply*"]
} {{check: FAIL} {check: worst I0 at code 8: error +6.0 % (limit 5 %) MISS} {check: worst supply at ff_cold: error +0.0 % (limit 10 %) ok}}

test dac4-4.6 {the check runs I0 at tt and the supply at the highest supply, code 15} {
    set runs [cisizer::cells::dac4::check_runs $spec $devices]
    lmap {name run} $runs {
        list $name [dict get $run bench] [dict get $run corner] [dict get $run parameters] [dict get $run printed]
    }
} {{dc_0 dc tt {code 0} i0_ua} {dc_8 dc tt {code 8} i0_ua} {dc_15 dc tt {code 15} i0_ua} {supply supply ff_cold {code 15} idd_ua}}

# prediction and result checks
proc predictions_error {args} {
    global spec handPredictions
    set changed $handPredictions
    foreach {key value} $args {
        if {$value eq "unset"} {
            dict unset changed {*}$key
        } else {
            dict set changed {*}$key $value
        }
    }
    if {[catch {cisizer::cells::dac4::verify_predictions $spec $changed} message]} {
        return $message
    }
    return ok
}

proc results_error {args} {
    set changed [results_off {}]
    foreach {key value} $args {
        if {$value eq "unset"} {
            dict unset changed {*}$key
        } else {
            dict set changed {*}$key $value
        }
    }
    if {[catch {cisizer::cells::dac4::verify_results $changed} message]} {
        return $message
    }
    return ok
}

test dac4-5.1 {the hand predictions and the predict step's keys pass their check} {
    list [predictions_error] [lsort [dict keys $handPredictions]] \
        [lsort [lmap key [dict keys $predictions] {if {$key in {node_ff gm_us}} continue; set key}]]
} {ok {codes corner settle_ns supply_ua} {codes corner settle_ns supply_ua}}

test dac4-5.2 {a missing prediction fails and names it} {
    list [predictions_error {codes 8 i0_ua} unset] [predictions_error {codes 15} unset] \
        [predictions_error supply_ua unset] [predictions_error settle_ns unset]
} {{codes.8.i0_ua: expected a number, got ''} {codes.15.i0_ua: expected a number, got ''} {supply_ua: expected a number, got ''} {settle_ns: expected a number, got ''}}

test dac4-5.3 {a garbled prediction fails and names it} {
    list [predictions_error {codes 0 i0_ua} 1.0x] [predictions_error supply_ua 25,0] \
        [predictions_error settle_ns nan] [predictions_error {codes 15 i0_ua} 0] \
        [catch {cisizer::cells::dac4::verify_predictions $spec {a b c}} message] $message
} {{codes.0.i0_ua: expected a number, got '1.0x'} {supply_ua: expected a number, got '25,0'} {settle_ns: expected a number, got 'nan'} {codes.15.i0_ua: expected a number above 0, got '0'} 1 {not a list of keys and values}}

test dac4-5.4 {results with a missing figure fail and name it} {
    list [results_error] [results_error {codes 0 i0_ua} unset] [results_error {supply ua} unset] \
        [results_error corner unset] [results_error {supply corner} unset]
} {ok {codes.0.i0_ua: expected a number, got ''} {supply.ua: expected a number, got ''} {corner: missing} {supply.corner: missing}}

test dac4-5.5 {results with a garbled figure fail and name it} {
    list [results_error {codes 8 i0_ua} 9.0.1] [results_error {supply ua} inf] [results_error {codes 15 i0_ua} -16]
} {{codes.8.i0_ua: expected a number, got '9.0.1'} {supply.ua: expected a number, got 'inf'} {codes.15.i0_ua: expected a number above 0, got '-16'}}

test dac4-5.6 {gathering the results fails on a missing run figure and names it} {
    lmap run {dc_8 supply} {
        set figures {dc_0 {i0_ua 1} dc_8 {i0_ua 9} dc_15 {i0_ua 16} supply {idd_ua 25}}
        dict unset figures $run
        catch {cisizer::cells::dac4::results $spec $figures} message
        string match "*\"$run\"*" $message
    }
} {1 1}

# bench texts
set decks [cisizer::cells::dac4::decks $spec [cisizer::cells::dac4::ports]]

test dac4-6.1 {the benches list the figures each prints} {
    cisizer::cells::dac4::benches
} {dc {i0_ua err_pct} step step_lsb is {is_ua is_err_pct} settle {settle_us dip_ua pb_mv} supply idd_ua}

test dac4-6.2 {every deck gets IREF 1u and no placeholder left} {
    lmap {name deck} $decks {
        set text [dict get $deck text]
        list $name [regexp -line {^IREF vdd_src iref 1u$} $text] [string first @ $text]
    }
} {{dc 1 -1} {step 1 -1} {is 1 -1} {settle 1 -1} {supply 1 -1}}

test dac4-6.3 {the decks carry the spec's I_base, I_lsb and I_s where they use them} {
    lmap {name deck} $decks {
        list $name [regexp -all -inline -line {^\.param (?:ibase|ilsb|is_target)\S*.*$} [dict get $deck text]]
    }
} {{dc {{.param ibase=1 ilsb=1}}} {step {{.param ilsb=1}}} {is {{.param is_target=5}}} {settle {{.param ibase=1}}} {supply {}}}

test dac4-6.4 {changed currents reach every deck} {
    set changed [cisizer::cells::dac4::decks [with_keys dac.iref_ua 0.5 dac.i_base_ua 2 dac.i_lsb_ua 1.5 i_s_ua 4.5] \
        [cisizer::cells::dac4::ports]]
    lmap {name deck} $changed {
        set text [dict get $deck text]
        list [regexp -inline -line {^IREF .*$} $text] \
            [regexp -all -inline -line {^\.param (?:ibase|ilsb|is_target)\S*.*$} $text]
    }
} {{{{IREF vdd_src iref 0.5u}} {{.param ibase=2 ilsb=1.5}}} {{{IREF vdd_src iref 0.5u}} {{.param ilsb=1.5}}} {{{IREF vdd_src iref 0.5u}} {{.param is_target=4.5}}} {{{IREF vdd_src iref 0.5u}} {{.param ibase=2}}} {{{IREF vdd_src iref 0.5u}} {}}}

test dac4-6.5 {every deck holds the outputs at the pin voltages} {
    lsort -unique [lmap {name deck} $decks {
        regexp -all -inline -line {^(?:VI0|VIS|VBUF|\.param vout).*$} [dict get $deck text]
    }]
} {{{.param vout=1.95 vis=2.2 vbuf=0.92} {VI0 i0 0 {vout}} {VIS is 0 {vis}} {VBUF ibuf 0 {vbuf}}}}

test dac4-6.6 {the instance line follows the port order given} {
    list [regexp -inline -line {^X1 .*$} [dict get $decks dc text]] \
        [regexp -inline -line {^X1 .*$} [dict get [cisizer::cells::dac4::decks $spec {IBUF IS I0 B3 B2 B1 B0 IREF VSS VDD}] supply text]]
} {{{X1 vdd vss iref b0 b1 b2 b3 i0 is ibuf dac4}} {{X1 ibuf is i0 b3 b2 b1 b0 iref vss vdd dac4}}}

test dac4-6.7 {a port list that differs from the cell's ports fails} {
    lmap ports {{VDD VSS IREF B0 B1 B2 B3 I0 IS} {VDD VSS IREF B0 B1 B2 B3 I0 IS IBUF B4}
            {VDD VSS IREF B0 B1 B2 B4 I0 IS IBUF} {VDD VDD VSS IREF B0 B1 B2 B3 I0 IS IBUF}} {
        catch {cisizer::cells::dac4::decks $spec $ports} message
        string match "ports '$ports' are not the ports B0, B1, B2, B3, I0, IBUF, IREF, IS, VDD, VSS" $message
    }
} {1 1 1 1}

# fault patch
# Copy the library and apply a patch in the scratch folder
proc library_copy {name patch} {
    global root scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] $copy
    exec patch -d $copy -p1 -i [file join $root tests faults $patch]
    return $copy
}

# Size the DAC with a library copy and return the legs on C0 to C3 and its weights
proc legs_with {copy} {
    global root
    set script [string map [list @LIB@ [file join $copy lib] @ROOT@ $root] {
        set auto_path [linsert $auto_path 0 @LIB@]
        package require cisizer
        cd @ROOT@
        set spec [cisizer::spec::read spec/cccfoa.spec]
        set counts {}
        dict for {name device} [dict get [cisizer::cells::dac4::cell $spec data/gmid] devices] {
            if {[dict get $device group] eq "cascp"} {
                dict incr counts [dict get $device d]
            }
        }
        puts [list [lmap node {C0 C1 C2 C3} {dict get $counts $node}] $cisizer::cells::dac4::weights \
            [file dirname [dict get $cisizer::cells::modules dac4]]]
    }]
    set file [file join $copy legs.tcl]
    set channel [open $file w]
    puts $channel $script
    close $channel
    exec [info nameofexecutable] $file
}

test dac4-7.1 {the swap_b2_b3 fault puts 8 legs on C2 and 4 on C3} -body {
    puts "dac4 test: sizing with tests/faults/swap_b2_b3.patch applied to a copy of lib"
    set copy [library_copy swap_b2_b3 swap_b2_b3.patch]
    lassign [legs_with $copy] legs weights folder
    list $legs $weights [expr {$folder eq [file join $copy lib cisizer cells]}]
} -output * -match glob -result {{1 2 8 4} {B0 1 B1 2 B2 8 B3 4} 1}

cleanupTests

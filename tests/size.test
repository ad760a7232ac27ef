# Size step and predictions

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root

set spec [cisizer::spec::read spec/cccfoa.spec]

proc near {value expected percent} {
    expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}
}

# hand calculation of the design note, section R_X
test size-1.1 {square-law R_X of the quad equals the design note's 2.338 kOhm within 1 %} {
    set rx [cisizer::cells::cccii::rx_square_law [expr {113 * 7.2}] [expr {28.58 * 14.2 / 0.5}] 0.189 23.5]
    near $rx 2.338 1
} 1

test size-1.2 {square-law K for 2.338 kOhm gives the design note's W/L of 7.2 and 28.4 within 1 %} {
    set k [cisizer::cells::cccii::k_for_rx 2.338 0.189 23.5]
    list [near [expr {$k / 113.0}] 7.2 1] [near [expr {$k / 28.58}] 28.4 1]
} {1 1}

test size-1.3 {a K 3 % off moves the square-law R_X out of the 1 % band} {
    set rx [cisizer::cells::cccii::rx_square_law [expr {113 * 7.2 * 1.03}] [expr {28.58 * 28.4 * 1.03}] 0.189 23.5]
    near $rx 2.338 1
} 0

# By hand the branches are I0 + I0 + (I0 + 2 I_s) + (I0 + I_s) + I_s / 2 +
# 2 (I0 + I_s) / 8 = 4.25 I0 + 3.75 I_s: 118.625 uA at 23.5 uA and 5 uA,
# and 23.0 uA at 1 uA and 5 uA.
test size-1.4 {the supply table adds up to the hand sum at two bias points} {
    set totals {}
    foreach {top stand} {23.5 5 1 5} {
        set currents [dict create top $top stand $stand mirror [expr {$top + $stand}]]
        lappend totals [format %.3f [dict get [cisizer::cells::cccii::supply $currents] total]]
    }
    set totals
} {118.625 23.000}

test size-1.5 {codes 0, 8 and 15 carry 1.0, 9.0 and 16.0 uA} {
    dict get [cisizer::cells::cccii::currents $spec] codes
} {0 1.0 8 9.0 15 16.0}

# table correction
test size-2.1 {the sized quad meets the R_X wanted at the top code} {
    set sized [cisizer::cells::cccii::core $spec data/gmid]
    near [dict get $sized quad rx_kohm] [dict get $spec rx_high_code_kohm] 0.1
} 1

test size-2.2 {the correction factor of each half comes from the tables, not from K} {
    set inputs [dict get $sized inputs]
    set devices [dict get $sized devices]
    set figures [cisizer::cells::cccii::rx $inputs $spec $devices 23.5]
    set table [dict get $inputs tables nmos]
    set bias [dict get [cisizer::cells::cccii::bias $inputs $spec $devices 23.5] M3]
    set gm [dict get [cisizer::cells::cccii::device_figures $table $devices {M3A M3B} 23.5 $bias] gm]
    set square [expr {sqrt(2.0 * [dict get $figures kn_ua_v2] * 23.5)}]
    near [expr {$square * [dict get $figures factor_n]}] $gm 0.01
} 1

test size-2.3 {each width snaps to the finger grid} {
    set off {}
    dict for {name entry} $devices {
        if {[dict get $entry type] in {cmim rppd}} continue
        set finger [expr {[dict get $entry w] / [dict get $entry ng] / 0.05}]
        if {abs($finger - round($finger)) > 1e-6} {
            lappend off $name
        }
    }
    set off
} {}

# second simulation of the sized core
test size-2.4 {the corrected R_X at the top code lies within 10 % of the schematic simulation} -setup {
    set out [file join build tests size_run]
    file delete -force $out
    set kept [list $cisizer::check::results_file $cisizer::check::runs_folder]
    set cisizer::check::results_file [file join $out results.tcl]
    set cisizer::check::runs_folder [file join $out runs]
} -body {
    exec bin/cisizer size -out $out
    exec bin/cisizer netlist -sizes $out/sizes.tcl -out $out
    exec bin/cisizer bench -sizes $out/sizes.tcl -out $out
    cisizer::check::run $spec spec/cccfoa.spec $out/sizes.tcl [list cccii $out/cells/cccii.spice] \
        $out/predictions.tcl $out/benches 2
    source $out/results.tcl
    set predicted [dict get [cisizer::check::read_predictions $out/predictions.tcl cccii $spec] codes 15 rx_kohm]
    near $predicted [dict get $results cccii codes 15 rx_kohm] 10
} -cleanup {
    lassign $kept cisizer::check::results_file cisizer::check::runs_folder
    file delete -force $out
} -output * -match glob -result 1

# missing inputs
test size-3.1 {a missing process file is named} -setup {
    set dir [makeDirectory nodata]
} -body {
    cisizer::cells::cccii::core $spec $dir
} -returnCodes error -match glob -result {*nodata/process.tcl: process file not found*}

test size-3.2 {a missing table is named} -setup {
    set dir [makeDirectory notables]
    file copy -force data/gmid/process.tcl $dir
} -body {
    cisizer::cells::cccii::core $spec $dir
} -returnCodes error -match glob -result {*notables/sg13_hv_nmos_tt.tbl: gm/ID table not found*}

test size-3.3 {a density outside the table is an error, not an extrapolation} -body {
    cisizer::gmid::vgs_at_density [dict get $inputs tables nmos] 1 0 1e6
} -returnCodes error -match glob -result {*outside the swept*}

# operating point at every corner
proc margin_rows {margins} {
    lmap margin $margins {dict create device M4 corner ss_hot code 15 vds 0.4 vdsat 0.2 need 0.3 margin $margin}
}

test size-4.1 {a margin 1 mV under its need is a miss, 1 mV over is none} {
    list [dict get [cisizer::operating::first_miss [margin_rows {0.02 -0.001}]] margin] \
        [cisizer::operating::first_miss [margin_rows {0.02 0.001}]]
} {-0.001 {}}

test size-4.2 {the tightest devices are picked with the least first, in the middle or last} {
    lmap margins {{-0.05 0.1 0.2 0.3} {0.1 0.2 -0.05 0.3} {0.1 0.2 0.3 -0.05}} {
        lmap row [cisizer::operating::tightest [margin_rows $margins] 2] {dict get $row margin}
    }
} {{-0.05 0.1} {-0.05 0.1} {-0.05 0.1}}

test size-4.3 {each device needs V_DS,sat plus 50 mV, and the headroom row's devices at least 0.3 V} -body {
    set sized [cisizer::cells::cccii::core $spec data/gmid]
    set tables [cisizer::size::corner_tables $spec data/gmid]
    set rows [cisizer::cells::cccii::margins $spec [dict get $tables ss_hot] [dict get $sized devices] 23.5 3.0]
    set wrong {}
    foreach row $rows {
        set need [expr {[dict get $row vdsat] + 0.05}]
        if {[dict get $row device] in {MPS MNS M3 M4 MNXC MPXC}} {
            set need [expr {max($need, 0.3)}]
        }
        if {abs($need - [dict get $row need]) > 1e-9
                || abs([dict get $row vds] - $need - [dict get $row margin]) > 1e-9} {
            lappend wrong [dict get $row device]
        }
    }
    list [llength $rows] $wrong
} -result {20 {}}

# Second simulation: the headroom bench at ss_hot and the top code,
# 0.357, 0.349 and 0.386 V for M4, MNXC and MPS in signoff sim. MPXC
# comes out 35 mV high, 7.5 %, from the VBP stack.
test size-4.4 {the predicted V_DS of the headroom devices lies within 10 % of the headroom bench at ss_hot} -setup {
    set out [file join build tests size_headroom]
    file delete -force $out
    file mkdir $out
} -body {
    set sized [cisizer::cells::cccii::core $spec data/gmid]
    set tables [cisizer::size::corner_tables $spec data/gmid]
    set predicted {}
    foreach row [cisizer::cells::cccii::margins $spec [dict get $tables ss_hot] [dict get $sized devices] 23.5 3.0] {
        dict set predicted [dict get $row device] [dict get $row vds]
    }
    set deck [cisizer::check::compose [cisizer::check::header $spec ss_hot "size test: headroom at ss_hot"] \
        [cisizer::check::read_deck benches cccii headroom] {ibias 23.5u}]
    cisizer::ngspice::prepare $out ihp-sg13g2 $deck
    file copy cells/cccii.spice [file join $out cells.spice]
    cisizer::ngspice::run_all [list $out] 1 ihp-sg13g2 {apply {{folder done} {}}}
    set names {vsd_source_v MPS vds_sink_v MNS vds_m3_v M3 vsd_m4_v M4 vds_ncasc_v MNXC vsd_pcasc_v MPXC}
    set simulated [cisizer::check::figures $out [dict keys $names]]
    set far {}
    dict for {figure device} $names {
        if {abs([dict get $predicted $device] - [dict get $simulated $figure]) > 0.1 * [dict get $simulated $figure]} {
            lappend far [format "%s %.3f against %.3f" $device [dict get $predicted $device] [dict get $simulated $figure]]
        }
    }
    set far
} -cleanup {
    file delete -force $out
} -result {}

test size-4.5 {a specification with R_X of 4.0 kOhm is refused at MPS, ss_hot, code 15} -body {
    set case [cisizer::spec::read tests/cases/size_rx_4k.spec]
    set sized [cisizer::cells::cccii::core $case data/gmid]
    set failed [catch {cisizer::cells::cccii::operating_check $case data/gmid [dict get $sized devices] \
        [dict get $sized currents]} message]
    list $failed [regexp {^size: MPS at ss_hot, code 15: V_DS 0\.1\d\d V is under the 0\.300 V it needs} $message]
} -output * -match glob -result {1 1}

test size-4.5a {the same specification ends the command with one line and writes nothing} -setup {
    set out [file join build tests size_refused]
    file delete -force $out
} -body {
    set failed [catch {exec bin/cisizer size -spec tests/cases/size_rx_4k.spec -out $out 2>@1} output]
    list $failed [file exists $out] [llength [regexp -all -line -inline {^cisizer: } $output]]
} -result {1 0 1}

test size-4.6 {the default design prints its three tightest devices and passes} -setup {
    set out [file join build tests size_tightest]
    file delete -force $out
} -body {
    set output [exec bin/cisizer size -out $out 2>@1]
    llength [regexp -all -line -inline {^size:   \S+ +\S+ +code +\d+  V_DS .* margin \+} $output]
} -cleanup {
    file delete -force $out
} -result 3

cleanupTests

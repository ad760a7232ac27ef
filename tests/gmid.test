# gm/ID table lookup

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer

# Write a small table whose columns follow known formulas:
# I_D/W = 100 V_GS + 10 V_SB + L + 2 V_DS, gm/ID = 20 - 10 V_GS,
# gds/ID = 1 / (L + V_SB + V_DS) and V_T = 0.5 + 0.1 V_SB.
set lines [list "# Test table written by tests/gmid.test from its formulas" \
    "# kit ihp-sg13g2 device small corner tt mos tt temp_c 27 width_um 1 vds_v {0.5 1.5} rows 24" \
    [join $cisizer::gmid::columns]]
foreach length {1 2} {
    foreach vsb {0 1} {
        foreach vds {0.5 1.5} {
            foreach vgs {0 0.5 1} {
                lappend lines [join [list $length $vsb $vds $vgs \
                    [expr {100 * $vgs + 10 * $vsb + $length + 2 * $vds}] [expr {20 - 10 * $vgs}] \
                    [expr {1.0 / ($length + $vsb + $vds)}] 0.2 1 [expr {0.5 + 0.1 * $vsb}] 0.2]]
            }
        }
    }
}
set case [makeFile [join $lines \n] gmid_small.tbl]
set table [cisizer::gmid::load $case]

# Write the small table with its lines changed, and return the load error
proc load_error {lines} {
    set file [makeFile [join $lines \n] case.tbl]
    if {![catch {cisizer::gmid::load $file} message]} {
        return "no error"
    }
    return [string range $message [string length $file] end]
}

proc lookup_error {args} {
    global table case
    if {![catch {cisizer::gmid::lookup $table {*}$args} message]} {
        return "no error"
    }
    return [string range $message [string length $case] end]
}

test gmid-1.1 {the small table loads with its grid} {
    list [dict get $table lengths] [dict get $table vsbs] [dict get $table vdss] [dict get $table vgs]
} {{1 2} {0 1} {0.5 1.5} {0 0.5 1}}

test gmid-1.2 {a point inside interpolates in all four} {
    format %.6f [cisizer::gmid::lookup $table id_w_ua_um 1.5 0.25 0.7 1.0]
} 76.000000

test gmid-1.3 {gds/ID interpolates as its reciprocal, exactly for 1 / (L + V_SB + V_DS)} {
    format %.6f [cisizer::gmid::lookup $table gds_id_1_v 1.5 0.25 0.7 1.0]
} 0.363636

test gmid-1.3a {no V_DS reads the table at its highest one} {
    list [format %.6f [cisizer::gmid::lookup $table id_w_ua_um 1.5 0.25 0.7]] \
        [cisizer::gmid::reference_vds $table]
} {77.000000 1.5}

test gmid-1.4 {the corners of the grid are inside} {
    lmap point {{1 0 0 0.5} {2 1 1 1.5}} {cisizer::gmid::lookup $table id_w_ua_um {*}$point}
} {2.0 115.0}

test gmid-1.5 {the lookup by gm/ID finds V_GS and the column there} {
    lmap value [cisizer::gmid::at_gm_id $table id_w_ua_um 1.5 0.25 14 0.5] {format %.6f $value}
} {0.600000 65.000000}

test gmid-1.6 {an unknown column fails} {
    catch {cisizer::gmid::lookup $table gm 1 0 0.5} message
    string range $message [string length $case] end
} {: no column 'gm', expected one of: id_w_ua_um, gm_id_1_v, gds_id_1_v, gmb_gm, cgg_w_ff_um, vt_v, vdsat_v}

# just outside the swept range
test gmid-2.1 {V_GS just above the sweep fails} {
    lookup_error id_w_ua_um 1 0 1.001
} {: V_GS 1.001 V is outside the swept 0 to 1 V}

test gmid-2.2 {V_GS just below the sweep fails} {
    lookup_error id_w_ua_um 1 0 -0.001
} {: V_GS -0.001 V is outside the swept 0 to 1 V}

test gmid-2.3 {L just below the sweep fails} {
    lookup_error id_w_ua_um 0.999 0 0.5
} {: L 0.999 um is outside the swept 1 to 2 um}

test gmid-2.4 {L just above the sweep fails} {
    lookup_error id_w_ua_um 2.001 0 0.5
} {: L 2.001 um is outside the swept 1 to 2 um}

test gmid-2.5 {V_SB just above the sweep fails} {
    lookup_error id_w_ua_um 1 1.001 0.5
} {: V_SB 1.001 V is outside the swept 0 to 1 V}

test gmid-2.6 {a negative V_SB fails} {
    lookup_error id_w_ua_um 1 -0.001 0.5
} {: V_SB -0.001 V is outside the swept 0 to 1 V}

test gmid-2.6a {V_DS just below and just above the sweep fails} {
    list [lookup_error id_w_ua_um 1 0 0.5 0.499] [lookup_error id_w_ua_um 1 0 0.5 1.501]
} {{: V_DS 0.499 V is outside the swept 0.5 to 1.5 V} {: V_DS 1.501 V is outside the swept 0.5 to 1.5 V}}

test gmid-2.7 {a garbled point fails} {
    lookup_error id_w_ua_um 1 0 0.5V
} {: V_GS '0.5V' is not a number}

test gmid-2.8 {a gm/ID just above the sweep fails} {
    catch {cisizer::gmid::at_gm_id $table id_w_ua_um 1 0 20.01} message
    string range $message [string length $case] end
} {: gm/ID 20.01 1/V is outside the swept 10 to 20 1/V at L 1 um V_SB 0 V}

test gmid-2.9 {a gm/ID just below the sweep fails} {
    catch {cisizer::gmid::at_gm_id $table id_w_ua_um 1 0 9.99} message
    string range $message [string length $case] end
} {: gm/ID 9.99 1/V is outside the swept 10 to 20 1/V at L 1 um V_SB 0 V}

# broken tables
test gmid-3.1 {a garbled number fails and names the line} {
    load_error [lreplace $lines 8 8 "1 1 0.5 0.5 62 l5 0.4 0.2 1 0.6 0.2"]
} {:9: 'l5' is not a number}

test gmid-3.2 {a short line fails} {
    load_error [lreplace $lines 8 8 "1 1 0.5 0.5 62 15 0.4 0.2 1"]
} {:9: expected 11 numbers, got '1 1 0.5 0.5 62 15 0.4 0.2 1'}

test gmid-3.3 {a table cut after a whole line fails} {
    load_error [lrange $lines 0 end-1]
} {:26: 23 rows, the header declares 24}

test gmid-3.4 {a table cut in a line fails} {
    load_error [lreplace $lines end end "2 1 1.5 1 115 10"]
} {:27: expected 11 numbers, got '2 1 1.5 1 115 10'}

test gmid-3.5 {a missing block fails even when the row count agrees} {
    load_error [lreplace [lrange $lines 0 end-3] 1 1 [string map {"rows 24" "rows 21"} [lindex $lines 1]]]
} {:24: no rows at L 2 V_SB 1 V_DS 1.5}

test gmid-3.6 {a V_GS out of order fails} {
    load_error [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]
} {:6: V_GS 0.5 does not follow 1}

test gmid-3.7 {a block with another V_GS grid fails} {
    load_error [lreplace $lines end end "2 1 1.5 1.1 115 10 0.2 0.2 1 0.6 0.2"]
} {:27: L 2 V_SB 1 V_DS 1.5 has another V_GS grid than the first block}

test gmid-3.8 {a table without the column line fails} {
    load_error [lreplace $lines 2 2]
} {:3: expected the column line 'l_um vsb_v vds_v vgs_v id_w_ua_um gm_id_1_v gds_id_1_v gmb_gm cgg_w_ff_um vt_v vdsat_v'}

test gmid-3.9 {a table without its header fails} {
    load_error [lrange $lines 2 end]
} {:1: expected a comment line that names the table's origin}

test gmid-3.10 {a missing table fails} {
    catch {cisizer::gmid::load [file join $root tests cases no_such.tbl]} message
    string match "*no_such.tbl: table not found" $message
} 1

cleanupTests

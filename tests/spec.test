# Specification reader

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set default [file join $root spec cccfoa.spec]

# Read the default specification text
set channel [open $default]
set text [read $channel]
close $channel

# Write the default specification with one pattern replaced
proc spec_with {pattern replacement} {
    global text
    if {![regsub -line $pattern $text $replacement changed]} {
        error "pattern '$pattern' is not in the default specification"
    }
    return [makeFile $changed case.spec]
}

# Read a changed specification and return its error without the file name
proc spec_error {pattern replacement} {
    set file [spec_with $pattern $replacement]
    if {![catch {cisizer::spec::read $file} message]} {
        return "no error"
    }
    return [string range $message [string length $file] end]
}

# Run the command, returning its exit status and output
proc cisizer_run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root bin cisizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# Read the [[spec]] rows of a lock file: name, min, max, samples
proc lock_rows {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set name ""
    foreach line $lines {
        if {[regexp {^\[\[spec\]\]} $line]} {
            set name ""
        } elseif {[regexp {^name = "(.*)"} $line -> value]} {
            set name $value
            dict set rows $name {}
        } elseif {$name ne "" && [regexp {^(min|max|samples) = (\S+)} $line -> key value]} {
            dict set rows $name $key $value
        }
    }
    return $rows
}

test spec-1.1 {the default specification reads} {
    dict get [cisizer::spec::read $default] dac i_lsb_ua
} 1.5

test spec-1.2 {a printed specification reads back to the same dict} {
    set first [cisizer::spec::read $default]
    set file [makeFile [cisizer::spec::format $first] printed.spec]
    set second [cisizer::spec::read $file]
    list [expr {$first eq $second}] [expr {[cisizer::spec::format $second] eq [cisizer::spec::format $first]}]
} {1 1}

test spec-1.3 {the command prints the default specification} {
    lassign [cisizer_run spec $default] status output
    list $status [expr {"$output\n" eq [cisizer::spec::format [cisizer::spec::read $default]]}]
} {0 1}

test spec-1.4 {the rows hold the limits of the lock} {
    set lock [lock_rows [file join $root signoff cccfoa.limits.toml]]
    set rows [dict get [cisizer::spec::read $default] rows]
    set differences {}
    foreach name [lsort [concat [dict keys $lock] [dict keys $rows]]] {
        foreach key {min max samples} {
            set want [expr {[dict exists $lock $name $key] ? [dict get $lock $name $key] : "-"}]
            set have [expr {[dict exists $rows $name $key] ? [dict get $rows $name $key] : "-"}]
            if {$want ne $have && !([string is double -strict $want]
                    && [string is double -strict $have] && $want == $have)} {
                lappend differences "$name $key: lock $want, spec $have"
            }
        }
    }
    set differences
} {}

test spec-1.5 {the lock corners are the specification corners} {
    lmap {name corner} [dict get [cisizer::spec::read $default] corners] {
        list $name [dict get $corner mos] [dict get $corner vdd_v] [dict get $corner temp_c]
    }
} {{tt tt 3.3 27} {ss_hot ss 3.0 125} {ff_cold ff 3.6 -40}}

# keys
test spec-2.1 {a missing key fails} {
    spec_error {^vcm_v .*$} ""
} {: missing key 'vcm_v', expected a number in V from 0.5 to 2.5}

test spec-2.2 {an unknown key fails} {
    spec_error {^vcm_v .*$} "vcm_v 1.40\nvss_v 0"
} {: unknown key 'vss_v', expected one of: kit, devices, vdd_v, corners, vcm_v, dac, i_s_ua, rx_high_code_kohm, inductor, characterize, rows}

test spec-2.3 {an unknown nested key fails} {
    spec_error {^    bits      4$} "    bits 4\n    bit_time_ns 10"
} {: unknown key 'dac.bit_time_ns', expected one of: bits, i_base_ua, i_lsb_ua, reference}

test spec-2.4 {a missing nested key fails} {
    spec_error {^    i_lsb_ua  1.5$} ""
} {: missing key 'dac.i_lsb_ua', expected a number in uA above 0}

test spec-2.5 {a key given twice fails} {
    spec_error {^vcm_v .*$} "vcm_v 1.40\nvcm_v 1.45"
} {: key 'vcm_v' is given twice}

test spec-2.6 {a command in the file fails in the safe reader} {
    spec_error {^vcm_v .*$} {vcm_v [exec true]}
} {: unknown key 'exec', expected one of: kit, devices, vdd_v, corners, vcm_v, dac, i_s_ua, rx_high_code_kohm, inductor, characterize, rows}

# numbers
test spec-3.1 {a garbled number fails} {
    spec_error {^vcm_v .*$} "vcm_v 1.4O"
} {: vcm_v: expected a number in V from 0.5 to 2.5, got '1.4O'}

test spec-3.2 {a number with a suffix fails} {
    spec_error {^    c_pf       8$} "    c_pf 8p"
} {: inductor.c_pf: expected a number in pF above 0, got '8p'}

test spec-3.3 {a negative current fails} {
    spec_error {^    i_base_ua 1.0$} "    i_base_ua -1.0"
} {: dac.i_base_ua: expected a number in uA of at least 0, got '-1.0'}

test spec-3.4 {a zero step current fails, a base current of zero passes} {
    list [spec_error {^    i_lsb_ua  1.5$} "    i_lsb_ua 0"] \
        [spec_error {^    i_base_ua 1.0$} "    i_base_ua 0"]
} {{: dac.i_lsb_ua: expected a number in uA above 0, got '0'} {no error}}

test spec-3.5 {a negative standing current fails} {
    spec_error {^i_s_ua .*$} "i_s_ua -4"
} {: i_s_ua: expected a number in uA of at least 0, got '-4'}

test spec-3.6 {a negative capacitance fails} {
    spec_error {^    c_pf       8$} "    c_pf -8"
} {: inductor.c_pf: expected a number in pF above 0, got '-8'}

test spec-3.7 {a negative length fails} {
    spec_error {^    lengths_um .*$} "    lengths_um {-1 0.5 1 2 4 8}"
} {: characterize.lengths_um[0]: expected a length in um from 0.45 to 10, got '-1'}

test spec-3.8 {a length just under the kit's 0.45 um fails} {
    spec_error {^    lengths_um .*$} "    lengths_um {0.44 0.5 1 2 4 8}"
} {: characterize.lengths_um[0]: expected a length in um from 0.45 to 10, got '0.44'}

test spec-3.9 {lengths out of order fail} {
    spec_error {^    lengths_um .*$} "    lengths_um {0.45 1 0.5 2 4 8}"
} {: characterize.lengths_um: expected a list of a length in um from 0.45 to 10, in increasing order, got '0.45 1 0.5 2 4 8'}

test spec-3.10 {a fractional bit count fails} {
    spec_error {^    bits      4$} "    bits 4.5"
} {: dac.bits: expected a whole number from 1 to 8, got '4.5'}

test spec-3.11 {a V_GS step that would exceed the point bound fails} {
    spec_error {^    vgs_step_mv .*$} "    vgs_step_mv 4.9"
} {: characterize.vgs_step_mv: expected a number in mV from 5 to 100, got '4.9'}

# supply range
test spec-4.1 {a supply of 3.6 V passes} {
    spec_error {^    ff_cold .*$} "    ff_cold {mos ff vdd_v 3.6 temp_c -40 res bcs cap bcs}"
} {no error}

test spec-4.2 {a corner supply just over 3.6 V fails} {
    spec_error {^    ff_cold .*$} "    ff_cold {mos ff vdd_v 3.61 temp_c -40 res bcs cap bcs}"
} {: corners.ff_cold.vdd_v: expected a supply in V from 3.0 to 3.6 (the kit's hv range), got '3.61'}

test spec-4.3 {a corner supply just under 3.0 V fails} {
    spec_error {^    ss_hot .*$} "    ss_hot {mos ss vdd_v 2.99 temp_c 125 res wcs cap wcs}"
} {: corners.ss_hot.vdd_v: expected a supply in V from 3.0 to 3.6 (the kit's hv range), got '2.99'}

test spec-4.4 {a nominal supply outside the range fails} {
    spec_error {^vdd_v .*$} "vdd_v 5"
} {: vdd_v: expected a supply in V from 3.0 to 3.6 (the kit's hv range), got '5'}

test spec-4.5 {a garbled corner fails} {
    spec_error {^    ss_hot .*$} "    ss_hot {mos ss vdd_v 3.0 temp_c}"
} {: corners.ss_hot: expected a list of keys and values, got 'mos ss vdd_v 3.0 temp_c'}

test spec-4.6 {an unknown process corner fails} {
    spec_error {^    ss_hot .*$} "    ss_hot {mos sss vdd_v 3.0 temp_c 125 res wcs cap wcs}"
} {: corners.ss_hot.mos: expected one of tt, ss, ff, sf, fs, got 'sss'}

# kit and devices
test spec-5.1 {a kit that is not installed fails} {
    spec_error {^kit .*$} "kit nokit"
} {: kit: 'nokit' is not installed under PDK_ROOT, expected a kit installed under PDK_ROOT}

test spec-5.2 {a device that the kit does not model fails} {
    spec_error {^devices .*$} "devices {nmos sg13_hv_nmos pmos nokit_pmos cap cap_cmim}"
} {: devices.pmos: 'nokit_pmos' is not a subcircuit of kit ihp-sg13g2, expected a device of the kit's ngspice models}

test spec-5.3 {a characterization V_DS at the lowest corner supply fails, just under passes} {
    list [spec_error {^    vds_v .*$} "    vds_v {0.5 3.0}"] [spec_error {^    vds_v .*$} "    vds_v {0.5 2.99}"]
} {{: characterize.vds_v: expected values below the lowest corner supply 3.0 V, got '0.5 3.0'} {no error}}

test spec-5.3a {a PMOS V_SB list that does not start at 0 fails} {
    spec_error {^    vsb_pmos_v .*$} "    vsb_pmos_v {0.7 1.4}"
} {: characterize.vsb_pmos_v: expected a list that starts at 0, got '0.7 1.4'}

test spec-5.4 {a row without limits fails} {
    spec_error {^    settle .*$} "    settle {figure kick.ring_ratio codes {0 15}}"
} {: rows.settle: expected a min, a max or both}

test spec-5.5 {a row with min above max fails} {
    spec_error {^    phase .*$} "    phase {figure inductor.phase_deg unit deg min 93 max 87}"
} {: rows.phase: expected min at most max, got min 93 and max 87}

# command
test spec-6.1 {a bad specification stops characterize before it writes anything} {
    set file [spec_with {^kit .*$} "kit nokit"]
    set out [file join [temporaryDirectory] spec_out]
    file delete -force $out
    lassign [cisizer_run characterize -spec $file -out $out] status output
    list $status [llength [split $output \n]] [string match "cisizer: *case.spec: kit: 'nokit'*" $output] \
        [file exists $out]
} {1 1 1 0}

test spec-6.2 {a missing specification file fails} {
    lassign [cisizer_run spec [file join $root spec no_such.spec]] status output
    list $status [string match "cisizer: *no_such.spec: file not found" $output]
} {1 1}

test spec-6.3 {an unknown subcommand fails with the usage} {
    lassign [cisizer_run nothing] status output
    list $status [string match "cisizer: usage: *" $output]
} {1 1}

cleanupTests

# Specification reader

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root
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

# Path of a case file
proc case {name} {
    global root
    file join $root tests cases $name.spec
}

# Read a file and check it against the tables of data/gmid, returning the
# error without the file name
proc tables_error {file} {
    if {[catch {cisizer::spec::check_tables [cisizer::spec::read $file] $file [file join data gmid]} message]} {
        return [string range $message [string length $file] end]
    }
    return "no error"
}

# Check a case file as the size step does
proc case_error {name} {
    tables_error [case $name]
}

proc spec_tables_error {pattern replacement} {
    tables_error [spec_with $pattern $replacement]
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
} 1.0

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
} {: unknown key 'vss_v', expected one of: kit, devices, vdd_v, cells, corners, vcm_v, dac, i_s_ua, rx_high_code_kohm, feedforward, buffer, inductor, characterize, rows}

test spec-2.3 {an unknown nested key fails} {
    spec_error {^    bits      4$} "    bits 4\n    bit_time_ns 10"
} {: unknown key 'dac.bit_time_ns', expected one of: bits, i_base_ua, i_lsb_ua, iref_ua, reference}

test spec-2.4 {a missing nested key fails} {
    spec_error {^    i_lsb_ua  1.0$} ""
} {: missing key 'dac.i_lsb_ua', expected a number in uA above 0}

test spec-2.5 {a key given twice fails} {
    spec_error {^vcm_v .*$} "vcm_v 1.40\nvcm_v 1.45"
} {: key 'vcm_v' is given twice}

test spec-2.6 {a command in the file fails in the safe reader} {
    spec_error {^vcm_v .*$} {vcm_v [exec true]}
} {: unknown key 'exec', expected one of: kit, devices, vdd_v, cells, corners, vcm_v, dac, i_s_ua, rx_high_code_kohm, feedforward, buffer, inductor, characterize, rows}

# numbers
test spec-3.1 {a garbled number fails} {
    spec_error {^vcm_v .*$} "vcm_v 1.4O"
} {: vcm_v: expected a number in V from 0.5 to 2.5, got '1.4O'}

test spec-3.2 {a number with a suffix fails} {
    spec_error {^    c_pf       8$} "    c_pf 8p"
} {: inductor.c_pf: expected a number in pF above 0, got '8p'}

test spec-3.3 {a negative current fails} {
    spec_error {^    i_base_ua 1.0$} "    i_base_ua -1.0"
} {: dac.i_base_ua: expected a number in uA above 0, got '-1.0'}

# A base current of zero would leave the quad unbiased at code 0, where R_X
# has no value and the offset bench divides by I0.
test spec-3.4 {a zero step or base current fails, 0.01 uA passes} {
    list [spec_error {^    i_lsb_ua  1.0$} "    i_lsb_ua 0"] \
        [spec_error {^    i_lsb_ua  1.0$} "    i_lsb_ua 0.01"] \
        [spec_error {^    i_base_ua 1.0$} "    i_base_ua 0"] \
        [spec_error {^    i_base_ua 1.0$} "    i_base_ua 0.01"]
} {{: dac.i_lsb_ua: expected a number in uA above 0, got '0'} {no error} {: dac.i_base_ua: expected a number in uA above 0, got '0'} {no error}}

test spec-3.5 {a negative standing current fails} {
    spec_error {^i_s_ua .*$} "i_s_ua -4"
} {: i_s_ua: expected a number in uA above 0, got '-4'}

test spec-3.5a {a standing current of zero fails, 0.01 uA passes the reader} {
    list [spec_error {^i_s_ua .*$} "i_s_ua 0"] [spec_error {^i_s_ua .*$} "i_s_ua 0.01"]
} {{: i_s_ua: expected a number in uA above 0, got '0'} {no error}}

test spec-3.5b {the case file with a base current of zero fails} {
    case_error spec_current_zero
} {: dac.i_base_ua: expected a number in uA above 0, got '0'}

test spec-3.6 {a negative capacitance fails} {
    spec_error {^    c_pf       8$} "    c_pf -8"
} {: inductor.c_pf: expected a number in pF above 0, got '-8'}

test spec-3.7 {a negative length fails} {
    spec_error {^    lengths_um .*$} "    lengths_um {-1 0.5 1 2 4 8}"
} {: characterize.lengths_um[0]: expected a length in um above 0, got '-1'}

test spec-3.8 {a length just under the kit's 0.45 um fails} {
    spec_error {^    lengths_um .*$} "    lengths_um {0.44 0.5 1 2 4 8}"
} {: characterize.lengths_um[0]: expected a length in um from 0.45 to 10 (the kit's hv range), got '0.44'}

test spec-3.8a {a characterization width just over the kit's 10 um fails, 10 um passes} {
    list [spec_error {^    width_um .*$} "    width_um        10.01"] [spec_error {^    width_um .*$} "    width_um        10"]
} {{: characterize.width_um: expected a width in um from 0.30 to 10 (the kit's hv range), got '10.01'} {no error}}

test spec-3.8b {a fit length just under the kit's 0.45 um fails} {
    spec_error {^    fit_length_um .*$} "    fit_length_um   0.44"
} {: characterize.fit_length_um: expected a length in um from 0.45 to 10 (the kit's hv range), got '0.44'}

test spec-3.9 {lengths out of order fail} {
    spec_error {^    lengths_um .*$} "    lengths_um {0.45 1 0.5 2 4 8}"
} {: characterize.lengths_um: expected a list of a length in um above 0, in increasing order, got '0.45 1 0.5 2 4 8'}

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

# keys at every level
test spec-7.1 {the case file with an unknown corner key fails} {
    case_error spec_unknown_key
} {: unknown key 'corners.tt.vdd_io_v', expected one of: mos, vdd_v, temp_c, res, cap}

test spec-7.2 {an unknown device role fails} {
    spec_error {^devices .*$} "devices {nmos sg13_hv_nmos pmos sg13_hv_pmos cap cap_cmim res rppd}"
} {: unknown key 'devices.res', expected one of: nmos, pmos, cap}

test spec-7.3 {an unknown inductor key fails} {
    spec_error {^    drive_kohm 10$} "    drive_kohm 10\n    q_factor 10"
} {: unknown key 'inductor.q_factor', expected one of: cap, c_pf, drive_kohm}

test spec-7.4 {an unknown characterization key fails} {
    spec_error {^    vgs_step_mv .*$} "    vgs_step_mv 20\n    vgs_start_v 0"
} {: unknown key 'characterize.vgs_start_v', expected one of: lengths_um, width_um, vds_v, vsb_nmos_v, vsb_pmos_v, vgs_step_mv, fit_length_um, fit_overdrive_v}

test spec-7.5 {the case file with an unknown row option fails} {
    case_error spec_row_option
} {: unknown key 'rows.settle.corner', expected one of: figure, unit, min, max, samples, statistic, codes, stretch, cell}

test spec-7.6 {the case file with a corner key given twice fails, not its last copy kept} {
    case_error spec_key_twice
} {: key 'corners.ss_hot.temp_c' is given twice}

test spec-7.7 {a corner given twice fails} {
    spec_error {^    tt      .*$} "&\n&"
} {: key 'corners.tt' is given twice}

test spec-7.8 {a device role given twice fails} {
    spec_error {^devices .*$} "devices {nmos sg13_hv_nmos pmos sg13_hv_pmos cap cap_cmim nmos sg13_lv_nmos}"
} {: key 'devices.nmos' is given twice}

test spec-7.9 {a DAC key given twice fails} {
    spec_error {^    bits      4$} "&\n    bits 5"
} {: key 'dac.bits' is given twice}

test spec-7.10 {an inductor key given twice fails} {
    spec_error {^    c_pf       8$} "&\n    c_pf 4"
} {: key 'inductor.c_pf' is given twice}

test spec-7.11 {a characterization key given twice fails} {
    spec_error {^    width_um        5$} "&\n    width_um 4"
} {: key 'characterize.width_um' is given twice}

test spec-7.12 {a row given twice fails} {
    spec_error {^    area .*$} "&\n&"
} {: key 'rows.area' is given twice}

test spec-7.13 {a row option given twice fails} {
    spec_error {^    settle .*$} "    settle    {figure kick.ring_ratio max 0.1 max 0.2 codes {0 15}}"
} {: key 'rows.settle.max' is given twice}

# row figures
test spec-8.1 {the case file with a figure of no block bench fails} {
    case_error spec_row_figure
} {: rows.buffer_bw.figure: expected BENCH.FIGURE with BENCH one of the cccfoa benches rx, offset, gain, buffer, supply, inductor, kick, cccfoa, got 'buf.bw_mhz'}

test spec-8.2 {a figure that its bench does not print fails} {
    spec_error {^    buffer_bw .*$} "    buffer_bw {figure buffer.bw_khz unit MHz min 10}"
} {: rows.buffer_bw.figure: expected a figure that the cccfoa bench buffer prints (bw_mhz), got 'buffer.bw_khz'}

test spec-8.3 {a figure without its bench fails} {
    spec_error {^    buffer_bw .*$} "    buffer_bw {figure bw_mhz unit MHz min 10}"
} {: rows.buffer_bw.figure: expected BENCH.FIGURE with BENCH one of the cccfoa benches rx, offset, gain, buffer, supply, inductor, kick, cccfoa, got 'bw_mhz'}

test spec-8.4 {a core row takes the figures that the core's decks print} {
    list [spec_error {^    area .*$} "&\n    headroom {figure headroom.min_v unit V min 0.3 cell cccii}"] \
        [spec_error {^    area .*$} "&\n    zdc {figure offset.zdc_ratio min -0.5 max 0.5 cell cccii}"]
} {{no error} {no error}}

test spec-8.5 {a core row with a block bench fails} {
    spec_error {^    area .*$} "&\n    gain {figure gain.alpha min 0.95 cell cccii}"
} {: rows.gain.figure: expected BENCH.FIGURE with BENCH one of the cccii benches rx, offset, alpha, zout, phase, supply, headroom, got 'gain.alpha'}

test spec-8.6 {a core row with a figure its deck does not print fails} {
    spec_error {^    area .*$} "&\n    headroom {figure headroom.vds_m5_v min 0.3 cell cccii}"
} {: rows.headroom.figure: expected a figure that the cccii bench headroom prints (vsd_source_v, vds_sink_v, vds_m3_v, vsd_m4_v, vds_ncasc_v, vsd_pcasc_v, min_v), got 'headroom.vds_m5_v'}

test spec-8.7 {an unknown cell fails} {
    spec_error {^    area .*$} "    area {figure cccfoa.area_um2 unit um2 max 10000 stretch true cell cccx}"
} {: rows.area.cell: expected one of cccfoa, bobuf, cccii, dac4, got 'cccx'}

# cells
test spec-8.8 {the default specification names the core} {
    dict get [cisizer::spec::read $default] cells
} {cccii bobuf dac4}

test spec-8.9 {the case file with a cell that no module gives fails and names the known cells} {
    case_error spec_cells_unknown
} {: cells: unknown cell 'nocell', expected one of: bobuf, cccii, dac4}

test spec-8.10 {the case file with the core given twice fails} {
    case_error spec_cells_twice
} {: cells: cell 'cccii' is given twice}

test spec-8.11 {the case file with no cell fails} {
    case_error spec_cells_empty
} {: cells: expected a list of cells, each one of bobuf, cccii, dac4, got ''}

test spec-8.12 {a missing cells key fails} {
    spec_error {^cells .*$} ""
} {: missing key 'cells', expected a list of cells, each one of bobuf, cccii, dac4}

test spec-8.13 {a row of the core still names its cell} {
    set file [spec_with {^    area .*$} "&\n    headroom {figure headroom.min_v unit V min 0.3 cell cccii}"]
    dict get [cisizer::spec::read $file] rows headroom cell
} cccii

# currents against the tables
test spec-9.1 {the default specification passes the table check} {
    tables_error $default
} {no error}

test spec-9.2 {the case file with I0 + I_s of 81 uA fails on the NMOS mirror} {
    case_error spec_current_high
} {: dac: expected a top-code I0 + I_s (i_base_ua + 15 i_lsb_ua + i_s_ua) from 5.43 to 80 uA, got '81'; above 80 uA mirror_n needs fingers wider than 10 um (L 4 um, 4 fingers at 0.43 V over V_T, 1.999 uA/um in data/gmid/sg13_hv_nmos_tt.tbl)}

test spec-9.3 {I0 + I_s of 79.5 uA passes the current check} {
    set file [spec_with {^    i_lsb_ua  1.0$} "    i_lsb_ua 4.9"]
    cisizer::cells::cccii::check_currents [cisizer::spec::read $file] $file [file join data gmid]
} {}

test spec-9.4 {a top-code I0 of 2.8 uA fails on the legs of the I0 reference} {
    spec_tables_error {^    i_lsb_ua  1.0$} "    i_lsb_ua 0.12"
} {: dac: expected a top-code I0 (i_base_ua + 15 i_lsb_ua) from 3.54 to 94.4 uA, got '2.8'; below 3.54 uA the one-finger legs of bias_n at 1/8 of its width fall under 0.3 um (L 2 um, 8 fingers at 0.25 V over V_T, 1.473 uA/um in data/gmid/sg13_hv_nmos_tt.tbl)}

test spec-9.5 {a top-code I0 of 3.55 uA passes the current check} {
    set file [spec_with {^    i_lsb_ua  1.0$} "    i_lsb_ua 0.17"]
    cisizer::cells::cccii::check_currents [cisizer::spec::read $file] $file [file join data gmid]
} {}

# The DAC refuses an I_s that is no whole number of its units, so the
# passing halves below run the core's own check.
proc core_currents_error {line} {
    set file [spec_with {^i_s_ua .*$} $line]
    if {[catch {cisizer::cells::cccii::check_currents [cisizer::spec::read $file] $file [file join data gmid]} message]} {
        return $message
    }
    return "no error"
}

test spec-9.6 {I_s of 3.0 uA fails, 3.1 uA passes the core's check} {
    list [spec_tables_error {^i_s_ua .*$} "i_s_ua 3.0"] [core_currents_error "i_s_ua 3.1"]
} {{: i_s_ua: expected an I_s from 3.05 to 12.5 uA, got '3'; below 3.05 uA the one-finger legs of stand_n at 1/8 of its width fall under 0.3 um (L 8 um, 4 fingers at 0.49 V over V_T, 1.269 uA/um in data/gmid/sg13_hv_nmos_tt.tbl)} {no error}}

test spec-9.7 {I_s of 12.6 uA fails, 12.4 uA passes the core's check} {
    list [spec_tables_error {^i_s_ua .*$} "i_s_ua 12.6"] [core_currents_error "i_s_ua 12.4"]
} {{: i_s_ua: expected an I_s from 3.05 to 12.5 uA, got '12.6'; above 12.5 uA stand_p needs fingers wider than 10 um (L 4 um, 2 fingers at 0.39 V over V_T, 0.6254 uA/um in data/gmid/sg13_hv_pmos_tt.tbl)} {no error}}

test spec-9.8 {the case file with R_X of 2.1 kOhm fails on the n half of the quad} {
    case_error spec_quad_range
} {: rx_high_code_kohm: expected an R_X that the quad reaches at the top-code I0 of 16 uA with fingers of 0.3 to 10 um, got '2.1', for which the n half needs 10.4 um fingers at L 1 um}

test spec-9.9 {an R_X of 2.14 kOhm passes, 2.13 kOhm fails at the top-code I0 of 16 uA} {
    list [spec_tables_error {^rx_high_code_kohm .*$} "rx_high_code_kohm 2.14"] \
        [spec_tables_error {^rx_high_code_kohm .*$} "rx_high_code_kohm 2.13"]
} {{no error} {: rx_high_code_kohm: expected an R_X that the quad reaches at the top-code I0 of 16 uA with fingers of 0.3 to 10 um, got '2.13', for which the n half needs 10 um fingers at L 1 um}}

test spec-9.10 {a top-code I0 of 5.5 uA fails in the quad} {
    spec_tables_error {^    i_lsb_ua  1.0$} "    i_lsb_ua 0.3"
} {: rx_high_code_kohm: expected an R_X that the quad reaches at the top-code I0 of 5.5 uA, got '3.14' (quad: R_X did not settle on 3.14 kOhm after 20 passes)}

# DAC
test spec-10.1 {the case file with a 5-bit DAC fails} {
    case_error spec_dac_bits
} {: dac.bits: expected 4, the bits of the DAC that the block draws, got '5'}

test spec-10.2 {a 3-bit DAC fails} {
    spec_error {^    bits      4$} "    bits      3"
} {: dac.bits: expected 4, the bits of the DAC that the block draws, got '3'}

# VCM
test spec-11.1 {the case file with VCM beyond the swept NMOS V_SB fails, the committed 1.40 V passes} {
    list [case_error spec_vcm_vsb] [spec_error {^vcm_v .*$} "vcm_v 1.40"]
} {{: vcm_v: expected at most 1.4 V, the highest characterize.vsb_nmos_v, because the quad's n half runs at V_SB = VCM, got '1.41'} {no error}}

test spec-11.2 {the case file with VCM 1.34 V leaves M4 short at ss_hot} {
    case_error spec_vcm_headroom
} {: vcm_v: expected a VCM that leaves 0.3 V across M4 and MNXC at corner ss_hot (VCM - V_GS,NXI with V_GS,NXI 1.043 V from data/gmid/sg13_hv_nmos_ss_hot.tbl), got '1.34', which leaves 0.297 V; the window at this corner is about 1.343 to 1.546 V}

test spec-11.3 {VCM 1.35 V passes} {
    spec_tables_error {^vcm_v .*$} "vcm_v 1.35"
} {no error}

test spec-11.4 {an R_X of 4.45 kOhm raises V_GS1 until MPS is short at ss_hot, 4.4 kOhm passes} {
    list [spec_tables_error {^rx_high_code_kohm .*$} "rx_high_code_kohm 4.45"] \
        [spec_tables_error {^rx_high_code_kohm .*$} "rx_high_code_kohm 4.4"]
} {{: vcm_v: expected a VCM that leaves 0.3 V across MPS at corner ss_hot (VDD - VCM - V_GS1 with VDD 3.0 V and V_GS1 1.305 V from data/gmid/sg13_hv_nmos_ss_hot.tbl), got '1.40', which leaves 0.295 V; the window at this corner is about 1.343 to 1.395 V} {no error}}

test spec-11.5 {an R_X that closes the window says so} {
    spec_tables_error {^rx_high_code_kohm .*$} "rx_high_code_kohm 5.0"
} {: vcm_v: expected a VCM that leaves 0.3 V across MPS at corner ss_hot (VDD - VCM - V_GS1 with VDD 3.0 V and V_GS1 1.358 V from data/gmid/sg13_hv_nmos_ss_hot.tbl), got '1.40', which leaves 0.242 V; no VCM leaves 0.3 V on all of them at this corner (1.343 to 1.342 V), so rx_high_code_kohm or the currents must change}

# corners
test spec-12.1 {the case file with tt at 25 degC fails} {
    case_error spec_corner_tt
} {: corners.tt.temp_c: expected 27, the typical setting, got '25'}

test spec-12.2 {a tt corner with slow devices or worst-case resistors fails, 27.0 degC passes} {
    list [spec_error {^    tt      .*$} "    tt      {mos ss vdd_v 3.3 temp_c 27 res typ cap typ}"] \
        [spec_error {^    tt      .*$} "    tt      {mos tt vdd_v 3.3 temp_c 27 res wcs cap typ}"] \
        [spec_error {^    tt      .*$} "    tt      {mos tt vdd_v 3.3 temp_c 27 res typ cap bcs}"] \
        [spec_error {^    tt      .*$} "    tt      {mos tt vdd_v 3.3 temp_c 27.0 res typ cap typ}"]
} {{: corners.tt.mos: expected tt, the typical setting, got 'ss'} {: corners.tt.res: expected typ, the typical setting, got 'wcs'} {: corners.tt.cap: expected typ, the typical setting, got 'bcs'} {no error}}

test spec-12.3 {a tt corner off the nominal supply fails} {
    spec_error {^    tt      .*$} "    tt      {mos tt vdd_v 3.2 temp_c 27 res typ cap typ}"
} {: corners.tt.vdd_v: expected the nominal supply vdd_v 3.3, got '3.2'}

test spec-12.4 {the case file with a corner that repeats ss_hot fails} {
    case_error spec_corner_repeat
} {: corners.ff_cold: expected settings of its own, got those of corner ss_hot}

test spec-12.5 {a repeat written with other digits fails, one setting apart passes} {
    list [spec_error {^    ff_cold .*$} "    ff_cold {mos ss vdd_v 3.00 temp_c 125.0 res wcs cap wcs}"] \
        [spec_error {^    ff_cold .*$} "    ff_cold {mos ss vdd_v 3.0 temp_c 125 res wcs cap bcs}"]
} {{: corners.ff_cold: expected settings of its own, got those of corner ss_hot} {no error}}

# tables
test spec-13.1 {the case file with a V_SB the tables do not hold fails} -body {
    case_error spec_tables
} -match glob -result {: characterize.vsb_nmos_v: expected values that data/gmid/sg13_hv_nmos_tt.tbl holds (0, 0.7, 1.4), got '0 0.7 1.4 2.0'; run 'bin/cisizer characterize -spec *spec_tables.spec -out data/gmid' to sweep the tables again}

test spec-13.2 {the reader, and so characterize, takes a specification that the tables do not cover} {
    dict get [cisizer::spec::read [case spec_tables]] characterize vsb_nmos_v
} {0 0.7 1.4 2.0}

test spec-13.3 {a corner without tables fails} -body {
    spec_tables_error {^    ff_cold .*$} "&\n    ss_cold {mos ss vdd_v 3.0 temp_c -40 res wcs cap wcs}"
} -match glob -result {: corners.ss_cold: expected the nmos table data/gmid/sg13_hv_nmos_ss_cold.tbl, got no such file; run 'bin/cisizer characterize *}

test spec-13.4 {a corner swept at another temperature, process or supply fails} -body {
    list [spec_tables_error {^    ss_hot .*$} "    ss_hot  {mos ss vdd_v 3.0 temp_c 100 res wcs cap wcs}"] \
        [spec_tables_error {^    ss_hot .*$} "    ss_hot  {mos sf vdd_v 3.0 temp_c 125 res wcs cap wcs}"] \
        [spec_tables_error {^    ss_hot .*$} "    ss_hot  {mos ss vdd_v 3.1 temp_c 125 res wcs cap wcs}"]
} -match glob -result {{: corners.ss_hot.temp_c: expected 125 as in data/gmid/sg13_hv_nmos_ss_hot.tbl, got '100'; run *} {: corners.ss_hot.mos: expected ss as in data/gmid/sg13_hv_nmos_ss_hot.tbl, got 'sf'; run *} {: corners.ss_hot.vdd_v: expected 3 V, the end of the V_GS sweep in data/gmid/sg13_hv_nmos_ss_hot.tbl, got '3.1'; run *}}

test spec-13.5 {a length or V_DS that the tables do not hold fails, a subset passes} -body {
    list [spec_tables_error {^    lengths_um .*$} "    lengths_um      {0.45 0.5 0.6 1 2 4 8}"] \
        [spec_tables_error {^    vds_v .*$} "    vds_v           {0.3 0.5 1.0 1.65}"] \
        [spec_tables_error {^    lengths_um .*$} "    lengths_um      {0.45 1 2 4 8}"]
} -match glob -result {{: characterize.lengths_um: expected values that data/gmid/sg13_hv_nmos_tt.tbl holds (0.45, 0.5, 1, 2, 4, 8), got '0.45 0.5 0.6 1 2 4 8'; run *} {: characterize.vds_v: expected values that data/gmid/sg13_hv_nmos_tt.tbl holds (0.3, 0.5, 1.65), got '0.3 0.5 1.0 1.65'; run *} {no error}}

test spec-13.6 {a width or V_GS step other than the tables' fails} -body {
    list [spec_tables_error {^    width_um .*$} "    width_um        4"] \
        [spec_tables_error {^    vgs_step_mv .*$} "    vgs_step_mv     10"]
} -match glob -result {{: characterize.width_um: expected 5 as in data/gmid/sg13_hv_nmos_tt.tbl, got '4'; run *} {: characterize.vgs_step_mv: expected 20 as in data/gmid/sg13_hv_nmos_tt.tbl, got '10'; run *}}

test spec-13.7 {a fit window other than the process file's fails} -body {
    list [spec_tables_error {^    fit_overdrive_v .*$} "    fit_overdrive_v {0.3 0.7}"] \
        [spec_tables_error {^    fit_length_um .*$} "    fit_length_um   2"]
} -match glob -result {{: characterize.fit_overdrive_v: expected 0.3 0.8 as in data/gmid/process.tcl, got '0.3 0.7'; run *} {: characterize.fit_length_um: expected 1 as in data/gmid/process.tcl, got '2'; run *}}

test spec-13.8 {an empty table folder fails on the first corner} -body {
    set dir [makeDirectory empty_gmid]
    catch {cisizer::spec::check_tables [cisizer::spec::read $default] $default $dir} message
    string range $message [string length $default] end
} -match glob -result {: corners.tt: expected the nmos table *empty_gmid/sg13_hv_nmos_tt.tbl, got no such file; run *}

# Each case differs from the default specification in its title and one line
test spec-14.1 {every case file is the default specification with one change} {
    set odd {}
    foreach file [lsort [glob -directory [file join $root tests cases] spec_*.spec]] {
        set channel [open $file]
        set lines [split [read $channel] \n]
        close $channel
        set changed 0
        foreach line $lines original [split $text \n] {
            if {$line ne $original} {
                incr changed
            }
        }
        if {$changed != 2} {
            lappend odd "[file tail $file]: $changed lines differ"
        }
    }
    set odd
} {}

# A refused specification ends the size step with one line and no file
proc size_refusal {name message} {
    set file [case $name]
    set out [file join [temporaryDirectory] size_$name]
    file delete -force $out
    file mkdir $out
    lassign [cisizer_run size -spec $file -out $out] status output
    set lines [split $output \n]
    set named [string match "cisizer: $file: $message*" [lindex $lines 0]]
    set left [glob -nocomplain -tails -directory $out *]
    file delete -force $out
    list $status [llength $lines] $named $left
}

set number 0
foreach {name message} {
    spec_unknown_key   "unknown key 'corners.tt.vdd_io_v'"
    spec_key_twice     "key 'corners.ss_hot.temp_c' is given twice"
    spec_row_figure    "rows.buffer_bw.figure: expected"
    spec_row_option    "unknown key 'rows.settle.corner'"
    spec_current_zero  "dac.i_base_ua: expected"
    spec_current_high  "dac: expected"
    spec_quad_range    "rx_high_code_kohm: expected"
    spec_dac_bits      "dac.bits: expected"
    spec_vcm_vsb       "vcm_v: expected at most"
    spec_vcm_headroom  "vcm_v: expected a VCM"
    spec_corner_tt     "corners.tt.temp_c: expected"
    spec_corner_repeat "corners.ff_cold: expected"
    spec_tables        "characterize.vsb_nmos_v: expected"
    spec_cells_unknown "cells: unknown cell 'nocell'"
    spec_cells_twice   "cells: cell 'cccii' is given twice"
    spec_cells_empty   "cells: expected"
} {
    test spec-15.[incr number] "the size step refuses $name with one line and writes nothing" \
        [list size_refusal $name $message] {1 1 1 {}}
}

# the buffer block
test spec-16.1 {a buffer with an unknown key fails} {
    spec_error {^    unit_ua .*$} "    unit_ua    0.5\n    tail_ua    1"
} {: unknown key 'buffer.tail_ua', expected one of: ibuf_ua, unit_ua, bandwidths}

test spec-16.2 {a buffer key given twice fails} {
    spec_error {^    unit_ua .*$} "    unit_ua    0.5\n    unit_ua    0.5"
} {: key 'buffer.unit_ua' is given twice}

test spec-16.3 {a tail unit of zero fails} {
    spec_error {^    unit_ua .*$} "    unit_ua    0"
} {: buffer.unit_ua: expected a number in uA above 0, got '0'}

test spec-16.4 {a bandwidth entry without its load fails} {
    spec_error {^        wn_inductor .*$} "        wn_inductor {mhz 30}"
} {: missing key 'buffer.bandwidths.wn_inductor.load_pf', expected a number in pF above 0}

test spec-16.5 {a bandwidth of zero fails} {
    spec_error {^        wp  .*$} "        wp          {mhz 0 load_pf 1}"
} {: buffer.bandwidths.wp.mhz: expected a number in MHz above 0, got '0'}

cleanupTests

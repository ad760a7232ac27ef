# Prediction check

namespace eval cisizer::check {
    namespace path ::cisizer

    # largest relative error of each compared figure
    variable limits {rx_kohm 0.10 n_half_us 0.15 p_half_us 0.15 alpha 0.02}

    variable names {
        rx_kohm   "R_X"
        n_half_us "n half"
        p_half_us "p half"
        alpha     "alpha"
    }

    # quad devices whose small-signal current makes each half
    variable halves {n_half_us {M3A M3B} p_half_us {M4A M4B}}

    variable runs_folder [file join build runs check]
    variable results_file [file join build check results.tcl]
}

# Error of a prediction relative to the simulated figure
proc cisizer::check::relative_error {predicted simulated} {
    if {$simulated == 0} {
        return -code error "simulated figure is 0, no relative error"
    }
    expr {($predicted - double($simulated)) / $simulated}
}

proc cisizer::check::within {error limit} {
    expr {abs($error) <= $limit}
}

# Compare every figure at every code, returning one row each
proc cisizer::check::compare {predictions results} {
    variable limits
    set rows {}
    dict for {figure limit} $limits {
        dict for {code simulated} [dict get $results codes] {
            set predicted [predicted $predictions $code $figure]
            set value [dict get $simulated $figure]
            set error [relative_error $predicted $value]
            lappend rows [dict create figure $figure code $code \
                predicted $predicted simulated $value error $error \
                limit $limit ok [within $error $limit]]
        }
    }
    return $rows
}

# Prediction of a figure at a code. Alpha is one figure for every code.
proc cisizer::check::predicted {predictions code figure} {
    if {$figure eq "alpha" && ![dict exists $predictions codes $code alpha]} {
        return [dict get $predictions alpha]
    }
    dict get $predictions codes $code $figure
}

# Pick the row of largest error per figure; a tie keeps the earlier row
proc cisizer::check::worst {rows} {
    set picked {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $picked $figure]
                || abs([dict get $row error]) > abs([dict get $picked $figure error])} {
            dict set picked $figure $row
        }
    }
    return $picked
}

proc cisizer::check::passed {rows} {
    foreach row $rows {
        if {![dict get $row ok]} {
            return 0
        }
    }
    return 1
}

proc cisizer::check::percent {value} {
    format %+.1f [expr {100.0 * $value}]
}

proc cisizer::check::row_line {row} {
    variable names
    format "check: %-6s code %2s  predicted %9.4g  simulated %9.4g  error %6s %%  limit %2g %%  %s" \
        [dict get $names [dict get $row figure]] [dict get $row code] \
        [dict get $row predicted] [dict get $row simulated] \
        [percent [dict get $row error]] [expr {100 * [dict get $row limit]}] \
        [expr {[dict get $row ok] ? "ok" : "MISS"}]
}

proc cisizer::check::worst_line {row} {
    variable names
    format "check: worst %s at code %s: error %s %% (limit %g %%) %s" \
        [dict get $names [dict get $row figure]] [dict get $row code] \
        [percent [dict get $row error]] [expr {100 * [dict get $row limit]}] \
        [expr {[dict get $row ok] ? "ok" : "MISS"}]
}

# Lines of the comparison, each row, then the worst of each figure,
# then the verdict
proc cisizer::check::summary {predictions results} {
    set rows [compare $predictions $results]
    set lines [lmap row $rows {row_line $row}]
    dict for {figure row} [worst $rows] {
        lappend lines [worst_line $row]
    }
    lappend lines "check: [expr {[passed $rows] ? "PASS" : "FAIL"}]"
    return $lines
}

# Read and check a predictions file
proc cisizer::check::read_predictions {file codes} {
    lassign [netlist::read_variables $file predictions "predictions file"] predictions
    if {[catch {dict size $predictions}]} {
        return -code error "$file: predictions is not a list of keys and values"
    }
    foreach key {codes alpha zout_mohm supply_ua} {
        if {![dict exists $predictions $key]} {
            return -code error "$file: predictions: missing key '$key'"
        }
    }
    foreach code $codes {
        if {[catch {dict exists [dict get $predictions codes] $code} present] || !$present} {
            return -code error "$file: predictions: no figures at code $code"
        }
        foreach key {i0_ua n_half_us p_half_us rx_kohm} {
            positive $file "codes.$code.$key" [dict_value [dict get $predictions codes $code] $key]
        }
    }
    positive $file alpha [dict get $predictions alpha]
    positive $file zout_mohm [dict get $predictions zout_mohm]
    foreach key {i0_ua total} {
        positive $file supply_ua.$key [dict_value [dict get $predictions supply_ua] $key]
    }
    return $predictions
}

proc cisizer::check::dict_value {entry key} {
    if {[catch {dict get $entry $key} value]} {
        return ""
    }
    return $value
}

proc cisizer::check::positive {file path value} {
    if {![datafile::is_number $value] || $value <= 0} {
        return -code error "$file: predictions: $path: expected a number above 0, got '$value'"
    }
}

# Refuse a netlist that is missing or older than its sizes file
proc cisizer::check::fresh {netlistFile sizesFile} {
    foreach {file what} [list $sizesFile "sizes file" $netlistFile "netlist"] {
        if {![file isfile $file]} {
            return -code error "$file: $what not found"
        }
    }
    if {[file mtime $netlistFile] < [file mtime $sizesFile]} {
        return -code error "$netlistFile: netlist is older than the sizes file $sizesFile, run bin/cisizer netlist"
    }
}

# Codes of the check: lowest, middle and highest, with their I0 in uA
proc cisizer::check::codes {spec} {
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    set codes {}
    foreach code [list 0 [expr {($top + 1) / 2}] $top] {
        dict set codes $code [expr {[dict get $dac i_base_ua] + $code * [dict get $dac i_lsb_ua]}]
    }
    return $codes
}

# Corner of the specification whose devices are typical
proc cisizer::check::typical {spec} {
    dict for {name setting} [dict get $spec corners] {
        if {[dict get $setting mos] eq "tt"} {
            return $name
        }
    }
    return -code error "the specification has no corner with mos tt"
}

# Operating-point sum of one half: gm + gmb + gds per NMOS, gm + gds per
# PMOS, whose bulk sits on its source
proc cisizer::check::half_expression {spec devices figure} {
    variable halves
    set terms {}
    foreach name [dict get $halves $figure] {
        if {![dict exists $devices $name]} {
            return -code error "the sizes have no device $name of the quad"
        }
        set type [dict get $devices $name type]
        set probe "@n.x1.x[string tolower $name].n[dict get $spec devices $type]"
        set quantities [expr {$type eq "nmos" ? {gm gmb gds} : {gm gds}}]
        foreach quantity $quantities {
            lappend terms "$probe\[$quantity\]"
        }
    }
    return "([join $terms { + }]) * 1e6"
}

# Deck lines shared by every run: models, corner, netlist and bias
proc cisizer::check::preamble {spec corner title current_ua} {
    set kit [dict get $spec kit]
    set setting [dict get $spec corners $corner]
    set models [kit::models $kit]
    list \
        "* $title" \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $setting mos]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $setting cap]" \
        ".temp [dict get $setting temp_c]" \
        ".options seed=1 itl1=200 itl2=100" \
        ".include cells.spice" \
        "" \
        "VDD vdd 0 [dict get $setting vdd_v]" \
        "VSS vss 0 0" \
        "IB0 vdd ib [format %g $current_ua]u" \
        "IS0 vdd is [format %g [dict get $spec i_s_ua]]u"
}

# Deck of one code: halves from the operating point, R_X at 10 kHz and
# alpha at 100 kHz, with Y and Z at VCM and a current into X
proc cisizer::check::code_deck {spec devices corner code current_ua} {
    set vcm [format %g [dict get $spec vcm_v]]
    set lines [preamble $spec $corner "cccii check at code $code, I0 $current_ua uA" $current_ua]
    lappend lines \
        "VY y 0 $vcm" \
        "VZ z 0 $vcm" \
        "IX 0 x dc 0 ac 1" \
        "X1 vdd vss y x z ib is cccii" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let n_half_us = [half_expression $spec $devices n_half_us]" \
        "let p_half_us = [half_expression $spec $devices p_half_us]" \
        "ac lin 1 10k 10k" \
        "let rx_kohm = real(v(x))/1000" \
        "ac lin 1 100k 100k" \
        "let alpha = mag(i(vz))" \
        "print op1.n_half_us" \
        "print op1.p_half_us" \
        "print ac1.rx_kohm" \
        "print ac2.alpha" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Deck of the output resistance at Z, X and Y at VCM
proc cisizer::check::zout_deck {spec corner current_ua} {
    set vcm [format %g [dict get $spec vcm_v]]
    set lines [preamble $spec $corner "cccii check of the output resistance, I0 $current_ua uA" $current_ua]
    lappend lines \
        "VY y 0 $vcm" \
        "VX x 0 $vcm" \
        "VZ z 0 dc $vcm ac 1" \
        "X1 vdd vss y x z ib is cccii" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 10 10" \
        "let zout_mohm = -1e-6/real(i(vz))" \
        "print zout_mohm" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Deck of the core's supply current, the bias sources fed ahead of the meter
proc cisizer::check::supply_deck {spec corner current_ua} {
    set vcm [format %g [dict get $spec vcm_v]]
    set lines [preamble $spec $corner "cccii check of the supply current, I0 $current_ua uA" $current_ua]
    lappend lines \
        "VIDD vdd core 0" \
        "VY y 0 $vcm" \
        "VX x 0 $vcm" \
        "VZ z 0 $vcm" \
        "X1 core vss y x z ib is cccii" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let supply_ua = i(vidd)*1e6" \
        "print supply_ua" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Read the named figures from a run's log. Each must be printed exactly
# once and be a number; anything else is an error of the run.
proc cisizer::check::figures {folder names} {
    set file [file join $folder run.log]
    if {![file isfile $file]} {
        return -code error "run $folder: no run.log, ngspice wrote no output"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        return -code error "run $folder: run.log is empty"
    }
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^(?:\\S+\\.)?$name\\s*=\\s*(.*)$" $text]
        if {[llength $found] == 0} {
            return -code error "run $folder: run.log holds no value of $name"
        }
        if {[llength $found] > 2} {
            return -code error "run $folder: run.log holds $name more than once"
        }
        set value [string trim [lindex $found 1]]
        if {![datafile::is_number $value]} {
            return -code error "run $folder: $name is '$value', not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Run every deck and gather the simulated figures
proc cisizer::check::simulate {spec devices netlistFile predictions jobs} {
    variable runs_folder
    set kit [dict get $spec kit]
    set corner [typical $spec]
    set top [lindex [dict values [codes $spec]] end]
    set supply [dict get $predictions supply_ua]
    if {![dict exists $spec corners [dict get $supply corner]]} {
        return -code error "the supply prediction's corner '[dict get $supply corner]' is not a corner of the specification"
    }

    # Prepare one folder per run with the netlist copied in
    set runs {}
    dict for {code current} [codes $spec] {
        dict set runs code$code [list [code_deck $spec $devices $corner $code $current] \
            {n_half_us p_half_us rx_kohm alpha}]
    }
    dict set runs zout [list [zout_deck $spec $corner $top] {zout_mohm}]
    dict set runs supply [list [supply_deck $spec [dict get $supply corner] [dict get $supply i0_ua]] {supply_ua}]
    set folders {}
    dict for {name run} $runs {
        set folder [file join $runs_folder $name]
        ngspice::prepare $folder $kit [lindex $run 0]
        file copy $netlistFile [file join $folder cells.spice]
        lappend folders $folder
    }
    set total [llength $folders]
    ngspice::run_all $folders [expr {min($jobs, $total)}] $kit [list apply {{total folder done} {
        puts "check: $done/$total [file tail $folder]"
        flush stdout
    }} $total]

    # Gather the figures in the results layout
    set values {}
    dict for {name run} $runs {
        dict set values $name [figures [file join $runs_folder $name] [lindex $run 1]]
    }
    set results [dict create corner $corner codes {}]
    dict for {code current} [codes $spec] {
        dict set results codes $code [dict merge [dict create i0_ua $current] [dict get $values code$code]]
    }
    dict set results zout [dict create corner $corner i0_ua $top mohm [dict get $values zout zout_mohm]]
    dict set results supply [dict create corner [dict get $supply corner] \
        i0_ua [dict get $supply i0_ua] ua [dict get $values supply supply_ua]]
    return $results
}

# Write the simulated figures for the datasheet
proc cisizer::check::write_results {file generator results} {
    set lines [list "# generated by $generator; do not edit" "" "set results \{" \
        "    corner [dict get $results corner]" "    codes \{"]
    lappend lines {*}[datafile::code_lines [dict get $results codes] %.6g]
    lappend lines "    \}"
    foreach key {zout supply} {
        set text {}
        dict for {name value} [dict get $results $key] {
            lappend text $name [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
        }
        lappend lines "    $key {$text}"
    }
    lappend lines "\}"
    datafile::write_lines $file $lines
}

# Check the predictions against ngspice on the netlist just built
proc cisizer::check::run {spec specFile sizesFile netlistFile predictionsFile jobs} {
    variable results_file
    fresh $netlistFile $sizesFile
    lassign [netlist::read_sizes $sizesFile] ports devices
    set predictions [read_predictions $predictionsFile [dict keys [codes $spec]]]
    set results [simulate $spec $devices $netlistFile $predictions $jobs]
    write_results $results_file "bin/cisizer check -spec [characterize::spec_name $specFile]" $results
    puts "check: wrote $results_file"
    set lines [summary $predictions $results]
    puts [join $lines \n]
    expr {[lindex $lines end] eq "check: PASS"}
}

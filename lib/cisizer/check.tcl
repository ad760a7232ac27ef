# Prediction check

namespace eval cisizer::check {
    namespace path ::cisizer

    # relative error limits
    variable limits {rx_kohm 0.10 n_half_us 0.15 p_half_us 0.15 alpha 0.02 rz_mohm 0.30 supply_ua 0.10}

    variable names {
        rx_kohm   "R_X"
        n_half_us "n half"
        p_half_us "p half"
        alpha     "alpha"
        rz_mohm   "R_Z"
        supply_ua "supply"
    }

    # quad devices of each half
    variable halves {n_half_us {M3A M3B} p_half_us {M4A M4B}}

    # per-code benches and their figures
    variable code_benches {
        rx    {rx_low_kohm rx_kohm n_half_us n_half_us p_half_us p_half_us}
        alpha {alpha alpha}
        zout  {rz_mohm rz_mohm}
    }

    variable runs_folder [file join build runs check]
    variable results_file [file join build check results.tcl]
}

# Compute a relative error
proc cisizer::check::relative_error {predicted simulated} {
    if {$simulated == 0} {
        return -code error "simulated figure is 0, no relative error"
    }
    expr {($predicted - double($simulated)) / $simulated}
}

proc cisizer::check::within {error limit} {
    expr {abs($error) <= $limit}
}

proc cisizer::check::row {figure code predicted simulated} {
    variable limits
    set limit [dict get $limits $figure]
    set error [relative_error $predicted $simulated]
    dict create figure $figure code $code predicted $predicted simulated $simulated \
        error $error limit $limit ok [within $error $limit]
}

# Compare every figure
proc cisizer::check::compare {predictions results} {
    variable limits
    set rows {}
    foreach figure {rx_kohm n_half_us p_half_us alpha rz_mohm} {
        dict for {code simulated} [dict get $results codes] {
            lappend rows [row $figure $code [predicted $predictions $code $figure] \
                [dict get $simulated $figure]]
        }
    }
    if {[dict exists $results supply]} {
        set supply [dict get $results supply]
        lappend rows [row supply_ua [dict get $supply code] \
            [dict get $predictions supply_ua total] [dict get $supply ua]]
    }
    return $rows
}

# Look up one prediction
proc cisizer::check::predicted {predictions code figure} {
    if {$figure eq "alpha"} {
        return [dict get $predictions alpha]
    }
    dict get $predictions codes $code $figure
}

# Pick the worst rows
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

# Write the comparison lines
proc cisizer::check::summary {predictions results} {
    set rows [compare $predictions $results]
    set lines [lmap row $rows {row_line $row}]
    dict for {figure row} [worst $rows] {
        lappend lines [worst_line $row]
    }
    lappend lines "check: [expr {[passed $rows] ? "PASS" : "FAIL"}]"
    return $lines
}

# Read a predictions file
proc cisizer::check::read_predictions {file codes} {
    lassign [netlist::read_variables $file predictions "predictions file"] predictions
    if {[catch {dict size $predictions}]} {
        return -code error "$file: predictions is not a list of keys and values"
    }
    foreach key {codes alpha supply_ua} {
        if {![dict exists $predictions $key]} {
            return -code error "$file: predictions: missing key '$key'"
        }
    }
    foreach code $codes {
        if {[catch {dict exists [dict get $predictions codes] $code} present] || !$present} {
            return -code error "$file: predictions: no figures at code $code"
        }
        foreach key {i0_ua n_half_us p_half_us rx_kohm rz_mohm} {
            positive $file "codes.$code.$key" [dict_value [dict get $predictions codes $code] $key]
        }
    }
    positive $file alpha [dict get $predictions alpha]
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

# Refuse stale netlists and benches
proc cisizer::check::fresh {sizesFile files} {
    if {![file isfile $sizesFile]} {
        return -code error "$sizesFile: sizes file not found"
    }
    foreach {file what command} $files {
        if {![file isfile $file]} {
            return -code error "$file: $what not found"
        }
        if {[file mtime $file] < [file mtime $sizesFile]} {
            return -code error "$file: $what is older than the sizes file $sizesFile, run bin/cisizer $command"
        }
    }
}

# List the checked codes
proc cisizer::check::codes {spec} {
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    set codes {}
    foreach code [list 0 [expr {($top + 1) / 2}] $top] {
        dict set codes $code [expr {[dict get $dac i_base_ua] + $code * [dict get $dac i_lsb_ua]}]
    }
    return $codes
}

# Find the typical corner
proc cisizer::check::typical {spec} {
    dict for {name setting} [dict get $spec corners] {
        if {[dict get $setting mos] eq "tt"} {
            return $name
        }
    }
    return -code error "the specification has no corner with mos tt"
}

# Find the highest-supply corner
proc cisizer::check::highest_supply {spec} {
    set picked ""
    dict for {name setting} [dict get $spec corners] {
        if {$picked eq "" || [dict get $setting vdd_v] > [dict get $spec corners $picked vdd_v]} {
            set picked $name
        }
    }
    return $picked
}

# Sum gm + gmb + gds over the NMOS of a half and gm + gds over the PMOS.
# The PMOS has no gmb term because its bulk sits on its source.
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

# Write a corner header
proc cisizer::check::header {spec corner title} {
    set setting [dict get $spec corners $corner]
    set models [kit::models [dict get $spec kit]]
    list \
        "* $title" \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $setting mos]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $setting cap]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $setting res]" \
        ".temp [dict get $setting temp_c]" \
        ".options seed=1 itl1=200 itl2=100" \
        ".param vdd=[dict get $setting vdd_v]" \
        ".include cells.spice"
}

# Compose a run deck
proc cisizer::check::compose {header deck parameters {probes {}}} {
    set lines [split [string trimright $deck \n] \n]
    if {[string trim [lindex $lines end]] ne ".end"} {
        return -code error "the deck does not end with .end"
    }
    set lines [lrange $lines 0 end-1]
    if {[llength $probes]} {
        set start [lsearch -exact $lines .control]
        if {$start < 0} {
            return -code error "the deck has no .control block for the probes"
        }
        set lines [linsert $lines [expr {$start + 1}] {*}$probes]
    }
    foreach {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    return "[join [concat $header $lines] \n]\n"
}

# Probe both halves
proc cisizer::check::half_probes {spec devices} {
    list "op" \
        "let n_half_us = [half_expression $spec $devices n_half_us]" \
        "let p_half_us = [half_expression $spec $devices p_half_us]" \
        "print n_half_us" \
        "print p_half_us"
}

proc cisizer::check::read_deck {folder bench} {
    set file [file join $folder cccii_$bench.sp]
    if {![file isfile $file]} {
        return -code error "$file: bench not found, run bin/cisizer bench"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return $text
}

# Read the run figures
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

# Simulate every deck
proc cisizer::check::simulate {spec devices netlistFile benches jobs} {
    variable runs_folder
    variable code_benches
    set kit [dict get $spec kit]
    set corner [typical $spec]
    set codes [codes $spec]
    set top [lindex [dict keys $codes] end]
    set supplyCorner [highest_supply $spec]

    # prepare the run folders
    set runs {}
    dict for {code current} $codes {
        set parameters [list ibias [bench::microamps $current]]
        dict for {bench printed} $code_benches {
            set probes [expr {$bench eq "rx" ? [half_probes $spec $devices] : {}}]
            set title "cisizer check: cccii_$bench at $corner, code $code, I0 $current uA"
            dict set runs ${bench}_$code [list [compose [header $spec $corner $title] \
                [read_deck $benches $bench] $parameters $probes] [dict keys $printed]]
        }
    }
    set title "cisizer check: cccii_supply at $supplyCorner, code $top"
    dict set runs supply [list [compose [header $spec $supplyCorner $title] [read_deck $benches supply] \
        [list ibias [bench::microamps [dict get $codes $top]]]] {idd_ua}]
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

    # gather the figures
    set results [dict create corner $corner codes {}]
    dict for {code current} $codes {
        set figures [dict create i0_ua $current]
        dict for {bench printed} $code_benches {
            set values [figures [file join $runs_folder ${bench}_$code] [dict keys $printed]]
            dict for {name key} $printed {
                dict set figures $key [dict get $values $name]
            }
        }
        dict set results codes $code $figures
    }
    set values [figures [file join $runs_folder supply] {idd_ua}]
    dict set results supply [dict create corner $supplyCorner code $top \
        i0_ua [dict get $codes $top] ua [dict get $values idd_ua]]
    return $results
}

# Write the results file
proc cisizer::check::write_results {file generator results} {
    set lines [list "# generated by $generator; do not edit" "" "set results \{" \
        "    corner [dict get $results corner]" "    codes \{"]
    lappend lines {*}[datafile::code_lines [dict get $results codes] %.6g]
    lappend lines "    \}"
    set text {}
    dict for {name value} [dict get $results supply] {
        lappend text $name [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
    }
    lappend lines "    supply {$text}" "\}"
    datafile::write_lines $file $lines
}

# Check predictions against ngspice
proc cisizer::check::run {spec specFile sizesFile netlistFile predictionsFile benches jobs} {
    variable results_file
    variable code_benches
    set files [list $netlistFile netlist netlist]
    foreach bench [concat [dict keys $code_benches] supply] {
        lappend files [file join $benches cccii_$bench.sp] bench bench
    }
    fresh $sizesFile $files
    lassign [netlist::read_sizes $sizesFile] ports devices
    set predictions [read_predictions $predictionsFile [dict keys [codes $spec]]]
    set results [simulate $spec $devices $netlistFile $benches $jobs]
    write_results $results_file "bin/cisizer check -spec [characterize::spec_name $specFile]" $results
    puts "check: wrote $results_file"
    set lines [summary $predictions $results]
    puts [join $lines \n]
    expr {[lindex $lines end] eq "check: PASS"}
}

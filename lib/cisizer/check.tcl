# Prediction check

namespace eval cisizer::check {
    namespace path ::cisizer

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

proc cisizer::check::row {limits figure code predicted simulated} {
    set limit [dict get $limits $figure limit]
    set error [relative_error $predicted $simulated]
    dict create figure $figure label [dict get $limits $figure label] code $code \
        predicted $predicted simulated $simulated error $error limit $limit ok [within $error $limit]
}

# Compare every figure of a cell
proc cisizer::check::compare {cell predictions results} {
    set limits [cells::call $cell limits]
    lmap pair [cells::call $cell compare $predictions $results] {
        row $limits {*}$pair
    }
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

# Name a row's code, or its condition when it has none
proc cisizer::check::where {code {width %2s}} {
    if {[string is integer -strict $code]} {
        return [format "code $width" $code]
    }
    return $code
}

proc cisizer::check::row_line {row} {
    format "check: %-6s %s  predicted %9.4g  simulated %9.4g  error %6s %%  limit %2g %%  %s" \
        [dict get $row label] [where [dict get $row code]] \
        [dict get $row predicted] [dict get $row simulated] \
        [percent [dict get $row error]] [expr {100 * [dict get $row limit]}] \
        [expr {[dict get $row ok] ? "ok" : "MISS"}]
}

proc cisizer::check::worst_line {row} {
    format "check: worst %s at %s: error %s %% (limit %g %%) %s" \
        [dict get $row label] [where [dict get $row code] %s] \
        [percent [dict get $row error]] [expr {100 * [dict get $row limit]}] \
        [expr {[dict get $row ok] ? "ok" : "MISS"}]
}

# Write the comparison lines
proc cisizer::check::summary {cell predictions results} {
    set rows [compare $cell $predictions $results]
    set lines [lmap row $rows {row_line $row}]
    dict for {figure row} [worst $rows] {
        lappend lines [worst_line $row]
    }
    lappend lines "check: [expr {[passed $rows] ? "PASS" : "FAIL"}]"
    return $lines
}

# Read a cell's predictions
proc cisizer::check::read_predictions {file cell spec} {
    lassign [netlist::read_variables $file predictions "predictions file"] predictions
    if {[catch {dict size $predictions}]} {
        return -code error "$file: predictions is not a list of cells"
    }
    if {![dict exists $predictions $cell]} {
        return -code error "$file: no predictions of cell $cell, run bin/cisizer size"
    }
    if {[catch {cells::call $cell verify_predictions $spec [dict get $predictions $cell]} message]} {
        return -code error "$file: predictions of $cell: $message"
    }
    dict get $predictions $cell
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

# Read a built bench
proc cisizer::check::read_deck {folder cell bench} {
    set file [file join $folder ${cell}_$bench.sp]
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
        set found [regexp -all -inline -line "^(?:\\S+\\.)?$name\[ \t\]*=\[ \t\]*(.*)$" $text]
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

# Simulate every run of a cell
proc cisizer::check::simulate {cell spec devices netlistFile benches jobs} {
    variable runs_folder
    set kit [dict get $spec kit]
    set runs [cells::call $cell check_runs $spec $devices]

    # prepare the run folders
    set folders {}
    dict for {name run} $runs {
        set folder [file join $runs_folder $cell $name]
        set deck [compose [header $spec [dict get $run corner] [dict get $run title]] \
            [read_deck $benches $cell [dict get $run bench]] [dict get $run parameters] [dict get $run probes]]
        ngspice::prepare $folder $kit $deck
        file copy $netlistFile [file join $folder cells.spice]
        lappend folders $folder
    }
    set total [llength $folders]
    ngspice::run_all $folders [expr {min($jobs, $total)}] $kit [list apply {{total folder done} {
        puts "check: $done/$total [file tail $folder]"
        flush stdout
    }} $total]

    # gather the figures
    set figures {}
    dict for {name run} $runs {
        dict set figures $name [figures [file join $runs_folder $cell $name] [dict get $run printed]]
    }
    cells::call $cell results $spec $figures
}

# Check predictions against ngspice, cell by cell, and return 1 when every
# figure is within its limit
proc cisizer::check::run {spec specFile sizesFile netlists predictionsFile benches jobs} {
    variable results_file
    set generator "bin/cisizer check -spec [characterize::spec_name $specFile]"
    set cells [dict keys $netlists]

    # refuse stale or missing inputs of every cell
    set checked {}
    foreach cell $cells {
        set files [list [dict get $netlists $cell] netlist netlist]
        dict for {bench -} [cells::call $cell benches] {
            lappend files [file join $benches ${cell}_$bench.sp] bench bench
        }
        fresh $sizesFile $files
        lassign [netlist::read_sizes $sizesFile $cell] ports devices
        dict set checked $cell [list $devices [read_predictions $predictionsFile $cell $spec]]
    }

    set results [datafile::earlier $results_file results]
    set lines {}
    set ok 1
    dict for {cell entry} $checked {
        lassign $entry devices predictions
        set found [simulate $cell $spec $devices [dict get $netlists $cell] $benches $jobs]
        dict set results $cell $found
        set summary [summary $cell $predictions $found]
        lappend lines {*}[lrange $summary 0 end-1]
        if {[lindex $summary end] ne "check: PASS"} {
            set ok 0
        }
    }
    # the inductor of both cells
    if {[inductor::wanted $spec] && "cccii" in $cells && "bobuf" in $cells} {
        foreach bench {phase kick} {
            fresh $sizesFile [list [file join $benches inductor_$bench.sp] bench bench]
        }
        if {[catch {inductor::check_predictions $spec [file join data gmid] $sizesFile} predicted]} {
            lappend lines "check: inductor: no prediction ($predicted) MISS"
            set ok 0
        } else {
            set found [inductor::simulate $spec $netlists $benches $jobs]
            dict set results inductor $found
            foreach row [inductor::compare $predicted $found] {
                lappend lines [inductor::row_line $row]
                if {![lindex $row end]} {
                    set ok 0
                }
            }
        }
    }
    datafile::write_cells $results_file $generator results $results %.6g
    puts "check: wrote $results_file"
    lappend lines "check: [expr {$ok ? "PASS" : "FAIL"}]"
    puts [join $lines \n]
    return $ok
}

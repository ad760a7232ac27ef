# Crossing corners of the cccii budget

namespace eval crossings {
    variable corners {
        tt          {process tt vdd 3.3 temp 27}
        ff_hot_low  {process ff vdd 3.0 temp 125 res typ cap typ}
        ss_hot_bcs  {process ss vdd 3.0 temp 125 res bcs cap bcs}
        ff_cold_wcs {process ff vdd 3.6 temp -40 res wcs cap wcs}
    }
    variable benches {rx zout phase supply headroom}
}

# Read a whole file
proc crossings::slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc crossings::spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Judge one bench output
proc crossings::judge {output} {
    set rows {}
    set problems {}
    foreach line [split $output \n] {
        if {![regexp {^row\M} $line]} {
            continue
        }
        if {![regexp {^row ([^\s,]+), ([a-z]+)[\s:]} $line -> name verdict]} {
            lappend problems "unread row line: $line"
            continue
        }
        switch -- $verdict {
            met {
                dict set rows $name met
            }
            missed {
                dict set rows $name missed
                lappend problems "row $name missed"
            }
            default {
                dict set rows $name $verdict
                lappend problems "row $name neither met nor missed: $line"
            }
        }
    }
    if {[dict size $rows] == 0 && [llength $problems] == 0} {
        lappend problems "no row in the output"
    }
    dict create pass [expr {[llength $problems] == 0}] rows $rows problems $problems
}

# Write the crossing configuration
proc crossings::prepare {} {
    variable corners
    set limits [slurp signoff/cccii.limits.toml]
    set rows [string range $limits [string first {[[spec]]} $limits] end]
    set text "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n"
    dict for {name corner} $corners {
        append text "\n\[\[corner\]\]\nname = \"$name\"\n"
        dict for {key value} $corner {
            if {[string is double -strict $value]} {
                append text "$key = $value\n"
            } else {
                append text "$key = \"$value\"\n"
            }
        }
    }
    file mkdir build/crossings
    spit build/crossings/limits.toml "$text\n$rows"

    # drop rebuilt views and faults
    set config [slurp signoff/cccii.toml]
    set config [string map {signoff/cccii.limits.toml build/crossings/limits.toml} $config]
    set config [string range $config 0 [expr {[string first {[[rebuilt]]} $config] - 1}]]
    spit build/crossings/cccii.toml $config
}

# Run every bench
proc crossings::main {} {
    variable benches
    prepare
    set failed 0
    foreach bench $benches {
        puts "crossings: $bench"
        flush stdout
        if {[catch {exec signoff sim build/crossings/cccii.toml $bench 2>@1} output]} {
            puts $output
            puts "crossings: $bench did not run"
            return 1
        }
        puts $output
        set verdict [judge $output]
        foreach problem [dict get $verdict problems] {
            puts "crossings: $bench: $problem"
            set failed 1
        }
    }
    puts [expr {$failed ? "crossings: FAIL" : "crossings: PASS"}]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [crossings::main]
}

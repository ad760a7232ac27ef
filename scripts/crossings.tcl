# Crossing corners of the cccii budget
#
# Writes build/crossings/cccii.toml, whose corners are the crossings of the
# plan and whose rows are those of signoff/cccii.limits.toml, then runs each
# bench that has no mismatch on the extracted netlist. It runs outside CI.

namespace eval crossings {
    variable corners {
        tt          {process tt vdd 3.3 temp 27}
        ff_hot_low  {process ff vdd 3.0 temp 125 res typ cap typ}
        ss_hot_bcs  {process ss vdd 3.0 temp 125 res bcs cap bcs}
        ff_cold_wcs {process ff vdd 3.6 temp -40 res wcs cap wcs}
    }
    variable benches {rx zout phase supply headroom}
}

proc crossings::slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Judge one bench's output by its row lines. Every line that starts with
# "row" must name a row that was met or missed, and at least one must be
# there; a missed row, an unread row line or no row fails the bench.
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

# Write the limits and configuration with the crossing corners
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

    # configuration without the rebuilt views and faults
    set config [slurp signoff/cccii.toml]
    set config [string map {signoff/cccii.limits.toml build/crossings/limits.toml} $config]
    set config [string range $config 0 [expr {[string first {[[rebuilt]]} $config] - 1}]]
    spit build/crossings/cccii.toml $config
}

# Run each bench; a crash or a failed judgement fails the script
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

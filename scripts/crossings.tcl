# Crossing corners of the cccii budget
#
# Writes build/crossings/cccii.toml, whose corners are the crossings of the
# plan and whose rows are those of signoff/cccii.limits.toml, then runs each
# bench that has no mismatch on the extracted netlist. It runs outside CI.

set corners {
    tt          {process tt vdd 3.3 temp 27}
    ff_hot_low  {process ff vdd 3.0 temp 125 res typ cap typ}
    ss_hot_bcs  {process ss vdd 3.0 temp 125 res bcs cap bcs}
    ff_cold_wcs {process ff vdd 3.6 temp -40 res wcs cap wcs}
}
set benches {rx zout phase supply headroom}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# limits with the crossing corners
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

# Run each bench; a crash or a missed row fails
set failed 0
foreach bench $benches {
    puts "crossings: $bench"
    if {[catch {exec signoff sim build/crossings/cccii.toml $bench 2>@1} output]} {
        puts $output
        puts "crossings: $bench did not run"
        exit 1
    }
    puts $output
    if {![regexp -line {^row \S+, met} $output] || [regexp -line {^row \S+, missed} $output]} {
        puts "crossings: $bench missed its row"
        set failed 1
    }
}
puts [expr {$failed ? "crossings: FAIL" : "crossings: PASS"}]
exit $failed

# Grounded inductor study on the built netlists

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root

set spec [cisizer::spec::read spec/cccfoa.spec]
set kit [dict get $spec kit]
set folder [file join build studies inductor]
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]

# Check the built inputs
foreach file {build/cells/cccii.spice build/cells/bobuf.spice build/benches/inductor_phase.sp build/benches/inductor_kick.sp} {
    if {![file isfile $file]} {
        puts stderr "inductor study: $file is missing, run make netlists first"
        exit 1
    }
}

# List the runs: the phase at codes 0, 8 and 15, the kick at codes 0 and
# 15 with the specification's drive, and more drives at code 15
set dac [dict get $spec dac]
set drive [dict get $spec inductor drive_kohm]
set runs {}
foreach corner [dict keys [dict get $spec corners]] {
    foreach code {0 8 15} {
        set current [expr {[dict get $dac i_base_ua] + $code * [dict get $dac i_lsb_ua]}]
        dict set runs phase_${corner}_$code [list phase $corner $code $drive $current]
    }
    foreach code {0 15} {
        set current [expr {[dict get $dac i_base_ua] + $code * [dict get $dac i_lsb_ua]}]
        dict set runs kick_${corner}_${code}_$drive [list kick $corner $code $drive $current]
    }
    set top [expr {[dict get $dac i_base_ua] + 15 * [dict get $dac i_lsb_ua]}]
    foreach extra {12.5 15 22} {
        dict set runs kick_${corner}_15_$extra [list kick $corner 15 $extra $top]
    }
}

# Prepare one folder a run
set channel [open build/cells/cccii.spice]
set netlist [read $channel]
close $channel
set channel [open build/cells/bobuf.spice]
append netlist \n [read $channel]
close $channel
set folders {}
dict for {name run} $runs {
    lassign $run bench corner code rs current
    set deck [cisizer::check::compose [cisizer::check::header $spec $corner "inductor study $name"] \
        [cisizer::check::read_deck build/benches inductor $bench] \
        [list ibias [cisizer::bench::microamps $current] rs ${rs}k]]
    set path [file join $folder $name]
    cisizer::ngspice::prepare $path $kit $deck
    set channel [open [file join $path cells.spice] w]
    puts $channel $netlist
    close $channel
    lappend folders $path
}

# Run them
set total [llength $folders]
puts "inductor study: $total runs in $folder, $jobs at a time"
cisizer::ngspice::run_all $folders $jobs $kit [list apply {{total folder done} {
    puts "inductor study: $done/$total [file tail $folder]"
    flush stdout
}} $total]

# Tabulate the figures
puts "\n| Corner | Code | Z1 - VCM (mV) | Phase 50 kHz (deg) | Phase 500 kHz (deg) | L 100 kHz (uH) |"
puts "|---|---|---|---|---|---|"
dict for {name run} $runs {
    lassign $run bench corner code
    if {$bench ne "phase"} continue
    set figures [cisizer::check::figures [file join $folder $name] {z1_off_v phase_low_deg phase_high_deg l_uh}]
    puts [format "| %s | %d | %.2f | %.2f | %.2f | %.4g |" $corner $code [expr {1000 * [dict get $figures z1_off_v]}] \
        [dict get $figures phase_low_deg] [dict get $figures phase_high_deg] [dict get $figures l_uh]]
}
puts "\n| Corner | Code | Drive (kOhm) | Ring ratio | Settles |"
puts "|---|---|---|---|---|"
dict for {name run} $runs {
    lassign $run bench corner code rs
    if {$bench ne "kick"} continue
    set ratio [dict get [cisizer::check::figures [file join $folder $name] ring_ratio] ring_ratio]
    puts [format "| %s | %d | %g | %.3g | %s |" $corner $code $rs $ratio [expr {$ratio <= 0.1 ? "yes" : "no"}]]
}

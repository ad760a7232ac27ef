# Phase of the core with and without its feedforward capacitor

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root

# bench and cell
set spec [cisizer::spec::read spec/cccfoa.spec]
set kit [dict get $spec kit]
set corner ss_hot
set deck [cisizer::check::read_deck build/benches cccii phase]
set channel [open build/cells/cccii.spice]
set cell [read $channel]
close $channel

# cell without XCFF
set without [join [lsearch -all -inline -not -regexp [split $cell \n] {^XCFF\M}] \n]
if {$without eq $cell} {
    puts "phase_without_cff: build/cells/cccii.spice holds no XCFF line"
    exit 1
}

# run both cells
set folders {}
foreach {name text} [list with_cff $cell without_cff $without] {
    set folder [file join build runs phase_without_cff $name]
    set title "phase_without_cff: cccii_phase at $corner, I0 1 uA, $name"
    cisizer::ngspice::prepare $folder $kit [cisizer::check::compose \
        [cisizer::check::header $spec $corner $title] $deck {ibias 1u}]
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel $text
    close $channel
    lappend folders $folder
}
cisizer::ngspice::run_all $folders 2 $kit [list apply {{folder done} {
    puts "phase_without_cff: $done/2 [file tail $folder]"
}}]

# print both phases
foreach folder $folders {
    set values [cisizer::check::figures $folder {shift_deg gain_us}]
    puts [format "phase_without_cff: %-11s shift %.3f deg, gain %.2f uS" \
        [file tail $folder] [dict get $values shift_deg] [dict get $values gain_us]]
}

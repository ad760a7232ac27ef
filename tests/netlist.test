# Netlist writer

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist_cccii.tcl]
set case [file join $root tests cases sizes_two_devices.tcl]

# Write a sizes file with one device changed
proc sizes_with {key value} {
    global case
    set channel [open $case]
    set text [read $channel]
    close $channel
    regsub "(MN \\{\[^\\}\]*\\m$key) \\S+" $text "\\1 $value" text
    return [makeFile $text sizes_case.tcl]
}

proc sizes_error {key value} {
    set file [sizes_with $key $value]
    catch {netlist::lines $file} message
    return [string range $message [string length $file] end]
}

test netlist-1.1 {a device becomes one kit instance with its sizes} {
    lrange [netlist::lines $case] 2 end
} {{.subckt cccii VDD VSS A} {XMN A A VSS VSS sg13_hv_nmos w=3.6u l=2u ng=4} {XMP A A VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=2} {.ends cccii}}

test netlist-1.2 {the committed schematic equals the one written from the committed sizes} {
    set channel [open [file join $root cells cccii.spice]]
    set committed [string trimright [read $channel]]
    close $channel
    expr {$committed eq [join [netlist::lines [file join $root cells cccii_sizes.tcl]] \n]}
} 1

test netlist-2.1 {a missing sizes file fails} -body {
    netlist::lines [file join $root tests cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {*no_such_sizes.tcl: sizes file not found}

test netlist-2.2 {a garbled width fails and names the device and key} {
    sizes_error w 3.6x
} {: device MN: w '3.6x' is not a positive number in um}

test netlist-2.3 {a negative length fails} {
    sizes_error l -2
} {: device MN: l '-2' is not a positive number in um}

test netlist-2.4 {a fractional finger count fails} {
    sizes_error ng 2.5
} {: device MN: ng '2.5' is not a positive whole number}

test netlist-2.5 {an unknown device type fails} {
    sizes_error type nfet
} {: device MN: type 'nfet' is not nmos, pmos or cmim}

test netlist-2.6 {a missing key fails} {
    set file [makeFile "set cccii_ports {A}\nset cccii_devices {MN {type nmos d A g A s A b A w 1 l 1 group g}}" sizes_case.tcl]
    catch {netlist::lines $file} message
    string range $message [string length $file] end
} {: device MN: missing key 'ng'}

test netlist-2.7 {an unknown key fails} {
    set file [makeFile "set cccii_ports {A}\nset cccii_devices {MN {type nmos d A g A s A b A w 1 l 1 ng 1 group g m 2}}" sizes_case.tcl]
    catch {netlist::lines $file} message
    string match "*unknown key 'm'*" $message
} 1

test netlist-2.8 {a file that runs a command fails in the safe reader} {
    set file [makeFile "exec true\nset cccii_ports {A}" sizes_case.tcl]
    catch {netlist::lines $file} message
    string match "*invalid command name \"exec\"*" $message
} 1

# kit range of one finger, just inside and just past
test netlist-3.1 {a finger of exactly 0.3 um passes} {
    llength [netlist::lines [sizes_with w 1.2]]
} 6

test netlist-3.2 {a finger just under 0.3 um fails} {
    sizes_error w 1.196
} {: device MN: finger width 0.299 um is outside 0.3 to 10.0 um}

test netlist-3.3 {a finger just over 10 um fails} {
    sizes_error w 40.04
} {: device MN: finger width 10.01 um is outside 0.3 to 10.0 um}

test netlist-3.4 {an NMOS just under 0.45 um long fails, a PMOS at 0.4 um passes} {
    sizes_error l 0.44
} {: device MN: l 0.44 um is outside 0.45 to 10.0 um}

# MIM capacitor
proc capacitor_case {w l} {
    makeFile "set cccii_ports {A B}\nset cccii_devices {C1 {type cmim plus A minus B w $w l $l group g}}" sizes_case.tcl
}

test netlist-4.1 {a MIM capacitor becomes a cap_cmim with its top plate first} {
    lindex [netlist::lines [capacitor_case 15 15]] 3
} {XC1 A B cap_cmim w=15u l=15u}

test netlist-4.2 {a MIM capacitor of 5625 um2 passes} {
    llength [netlist::lines [capacitor_case 75 75]]
} 5

test netlist-4.3 {a MIM capacitor just over 5625 um2 fails} {
    set file [capacitor_case 75 75.01]
    catch {netlist::lines $file} message
    string range $message [string length $file] end
} {: device C1: area 5625.75 um2 is over the kit's 5625 um2}

test netlist-4.4 {a MIM side just under 1.14 um fails} {
    set file [capacitor_case 15 1.13]
    catch {netlist::lines $file} message
    string range $message [string length $file] end
} {: device C1: l 1.13 um is under the kit's 1.14 um}

test netlist-4.5 {a MIM capacitor with a MOS key fails} {
    set file [makeFile "set cccii_ports {A}\nset cccii_devices {C1 {type cmim plus A minus A w 5 l 5 ng 1 group g}}" sizes_case.tcl]
    catch {netlist::lines $file} message
    string match "*unknown key 'ng'*" $message
} 1

cleanupTests

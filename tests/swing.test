# W- input range of the buffer against a DC sweep

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root
set spec [cisizer::spec::read [file join $root spec cccfoa.spec]]
set kit [dict get $spec kit]
set scratch [file join $root build tests swing]
file delete -force $scratch
file mkdir $scratch

# Read a text file
proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Run the sweep deck at one corner on a netlist and return swing_v
proc simulated_swing {corner netlist} {
    global spec kit scratch root
    set folder [file join $scratch $corner]
    set deck [cisizer::check::compose [cisizer::check::header $spec $corner "bobuf swing at $corner"] \
        [read_text [file join $root tests cases bobuf_swing.sp]] {}]
    cisizer::ngspice::prepare $folder $kit $deck
    file copy $netlist [file join $folder cells.spice]
    puts "swing test: ngspice at $corner"
    cisizer::ngspice::run_all [list $folder] 1 $kit {apply {{folder done} {}}}
    dict get [cisizer::check::figures $folder swing_v] swing_v
}

# Predict the swing at one corner
proc predicted_swing {corner} {
    global spec
    set one [dict replace $spec corners [dict create $corner [dict get $spec corners $corner]]]
    set devices [dict get [cisizer::cells::bobuf::cell $spec data/gmid] devices]
    dict get [cisizer::cells::bobuf::linear_swing $one data/gmid $devices] swing_v
}

# The square law steers a pair fully at the predicted step, and real
# pairs in moderate inversion steer more gradually, so the predicted step
# must lie under the simulated one, where the W- gain has fallen to half,
# and within 40 % of it.
foreach {name corner} {1.1 ss_hot 1.2 tt 1.3 ff_cold} {
    test swing-$name "the predicted W- input range at $corner lies under a DC sweep of the committed netlist and within 40 % of it" -body {
        set predicted [predicted_swing $corner]
        set simulated [simulated_swing $corner cells/bobuf.spice]
        if {$predicted <= $simulated && $predicted >= 0.6 * $simulated} {
            set result ok
        } else {
            set result [format "predicted %.4f V, simulated %.4f V" $predicted $simulated]
        }
    } -output * -match glob -result ok
}

test swing-2.1 {a netlist whose W- follower is missing fails the sweep} -body {
    set broken [file join $scratch broken.spice]
    set channel [open $broken w]
    regsub -all -line {^XM11[AB] .*$} [read_text cells/bobuf.spice] "" text
    puts $channel $text
    close $channel
    catch {simulated_swing ss_hot $broken} message
    expr {[string match "*swing_v*" $message] || [string match "*rror*" $message]}
} -output * -match glob -result 1

cleanupTests

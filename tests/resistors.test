# Rppd chain helpers

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib resistors.tcl]

set filter {
    MN1 {type nmos d N g G s VSS b VSS w 1 l 1 ng 1}
    RF2 {type rppd plus F1 minus G10 bulk VSS w 0.5 l 24}
    RF1 {type rppd plus D2 minus F1 bulk VSS w 0.5 l 24}
}

# Give the Metal4 boxes of a lead from a stack at y 0 to a trunk
proc boxes {x legY trunkX} {
    resistors::lead_boxes $x 0 $legY [list $trunkX 0 2000]
}

test resistors-1.1 {the chain is ordered from its start net whatever the table order} -body {
    resistors::chain $filter D2
} -result {RF1 RF2}

test resistors-1.2 {a chain from a net that starts no segment is refused} -body {
    resistors::chain $filter G10
} -returnCodes error -match glob -result {*do not form one chain from G10*}

test resistors-1.3 {two segments from one net are refused} -body {
    resistors::chain [dict replace $filter RF2 {type rppd plus D2 minus G10 bulk VSS w 0.5 l 24}] D2
} -returnCodes error -match glob -result {*do not form one chain from D2*}

test resistors-2.1 {leads whose trunks lie in the order of their stacks do not clash} -body {
    resistors::clash [boxes 0 300 1000] [boxes 5000 150 4000]
} -result 0

test resistors-2.2 {leads whose trunks lie in the other order clash on either leg} -body {
    list [resistors::clash [boxes 0 300 4000] [boxes 5000 150 1000]] \
        [resistors::clash [boxes 0 150 4000] [boxes 5000 300 1000]]
} -result {1 1}

test resistors-2.3 {a leg that passes over the other stack clashes} -body {
    resistors::clash [boxes 0 60 6000] [boxes 3000 300 3000]
} -result 1

test resistors-2.4 {a leg 0.75 um above the other stack and its leg does not clash} -body {
    resistors::clash [boxes 0 150 6000] [boxes 3000 0 7000]
} -result 0

cleanupTests

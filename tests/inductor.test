# Grounded inductor model

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root
set cases [file join $root tests cases inductor]
set scratch [file join $root build tests inductor]
file delete -force $scratch
file mkdir $scratch

set spec [cisizer::spec::read spec/cccfoa.spec]
set pi [expr {acos(-1)}]

proc near {value expected percent} {
    expr {abs($value - $expected) <= abs($expected) * $percent / 100.0}
}

# Run the command, returning its exit status and output
proc cisizer_run {args} {
    global root
    puts "inductor test: bin/cisizer [join $args]"
    flush stdout
    set status [catch {exec [info nameofexecutable] [file join $root bin cisizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# Make a W- model of one delay tau = C1 / gm: an ideal mirror and
# follower, no tail capacitance, and gm of 100 uS into C1
proc wn_delay {tau} {
    dict create gm_us 100.0 mirror_us 1e12 diode_ff 0 gate_ff 0 filter_ohm 0 tail_ff 0 g1_us 1e-9 \
        c1_ff [expr {$tau * 100e-6 * 1e15}] coupling_ff 0 follower_us 1e12 output_us 0 inner_ff 0
}

# Build a point with an ideal core and buffer, then set the given keys
# Every pole sits at 1e9 MHz, the W- stage has a delay of 1 zs, C_FF is
# 1 zF and R_Z is 1e12 MOhm, so Z_in is s C R_X^2 alone.
proc ideal {args} {
    set point [dict create rx_ohm 10e3 rz_mohm 1e12 c_f 8e-12 c_ff_f 1e-21 r_ff_ohm 0.0 c_node_f 0.0 \
        l_h 0.0 tau_ns 0.0 core_tau_ns 0.0 \
        poles_mhz {G1 1e9 PD 1e9 PC 1e9 G2 1e9 ND 1e9 NC 1e9} shares {n 0.5 p 0.5} \
        buffer_mhz 1e9 buffer_model [wn_delay 1e-21] buffer_load_f 0.0]
    foreach {key value} $args {
        dict set point {*}$key $value
    }
    return $point
}

proc degrees {radians} {
    global pi
    expr {$radians * 180.0 / $pi}
}

# model by hand
test inductor-1.1 {with ideal poles and buffer, no CFF and no R_Z, Z_in is s C R_X^2 at 90 deg} {
    # C R_X^2 = 8 pF x (10 kOhm)^2 = 800 uH
    set point [ideal]
    list [near [cisizer::inductor::inductance $point 100e3] 800.0 0.1] \
        [format %.3f [cisizer::inductor::phase $point 50e3]] [format %.3f [cisizer::inductor::phase $point 500e3]]
} {1 90.000 90.000}

test inductor-1.2 {L follows C R_X^2 at two R_X and two C} {
    # 8 pF x (3.147 kOhm)^2 = 79.228 uH, 16 pF x (20 kOhm)^2 = 6400 uH
    list [near [cisizer::inductor::inductance [ideal rx_ohm 3147.0] 100e3] 79.228 0.1] \
        [near [cisizer::inductor::inductance [ideal rx_ohm 20e3 c_f 16e-12] 100e3] 6400.0 0.1]
} {1 1}

test inductor-1.3 {an ideal inductor has no ringing crossing, so its drive is unbounded} {
    cisizer::inductor::stable_drive [ideal]
} 1e6

# With R_Z across C, Z_in = R_X^2 / R_Z + s C R_X^2, so the phase is
# 90 - atan(1 / (w C R_Z)).
test inductor-1.4 {with R_Z finite the 50 kHz phase is 90 - atan(1 / (w C R_Z))} {
    # w C R_Z = 2 pi 50 kHz x 8 pF x 10 MOhm = 25.13, 90 - 2.279 = 87.721 deg
    # 2 pi 50 kHz x 8 pF x 40 MOhm = 100.5, 90 - 0.570 = 89.430 deg
    lmap rz {10 40} {
        set hand [expr {90.0 - [degrees [expr {atan(1.0 / (2 * $pi * 50e3 * 8e-12 * $rz * 1e6))}]]}]
        set model [cisizer::inductor::phase [ideal rz_mohm $rz] 50e3]
        list [format %.3f $hand] [expr {abs($model - $hand) < 0.01}]
    }
} {{87.721 1} {89.430 1}}

# One real pole at 1/(2 pi fp) in each core's Y-to-Z path: Y_in gains
# 1/(1 + j w/wp)^2, so Z_in leads by 2 atan(w/wp).
test inductor-1.5 {a 20 MHz pole on any node, its half carrying all of R_X, leads by 2 atan(w/wp) at 500 kHz} {
    # 2 atan(0.5 / 20) = 2.864 deg
    set hand [expr {90.0 + 2.0 * [degrees [expr {atan(0.5 / 20.0)}]]}]
    set leads {}
    foreach node {G1 PD PC G2 ND NC} half {n n n p p p} {
        set shares [expr {$half eq "n" ? {n 1.0 p 0.0} : {n 0.0 p 1.0}}]
        set point [ideal shares $shares [list poles_mhz $node] 20.0]
        lappend leads $node [expr {abs([cisizer::inductor::phase $point 500e3] - $hand) < 0.01}]
    }
    list [format %.3f $hand] $leads
} {92.864 {G1 1 PD 1 PC 1 G2 1 ND 1 NC 1}}

test inductor-1.6 {a 20 MHz pole in the half carrying none of R_X adds no lead} {
    set point [ideal shares {n 1.0 p 0.0} {poles_mhz ND} 20.0]
    format %.3f [cisizer::inductor::phase $point 500e3]
} 90.000

# With equal shares and the pole on PD, each core's path is
# 0.5 / (1 + jx) + 0.5 = (1 + jx/2) / (1 + jx).
test inductor-1.7 {with equal shares a pole on PD leads by 2 (atan(x) - atan(x/2)) over both cores} {
    # x = 0.5 / 20: 2 (1.4321 - 0.7161) = 1.432 deg
    set hand [expr {90.0 + 2.0 * [degrees [expr {atan(0.025) - atan(0.0125)}]]}]
    set model [cisizer::inductor::phase [ideal {poles_mhz PD} 20.0] 500e3]
    list [format %.3f $hand] [expr {abs($model - $hand) < 0.01}]
} {91.432 1}

# With C_FF alone (R_FF 0) each core's branch returns j w C_FF, and
# Y_in = 2 j w C_FF + (1/R_X^2 + j w C_FF / R_X) / (j w (C + C_FF)).
# Its real part C_FF / ((C + C_FF) R_X) over the susceptance
# 1 / (w (C + C_FF) R_X^2) gives a lag of w C_FF R_X.
test inductor-1.8 {the CFF loss term alone lags by about w C_FF R_X, within 10 %} {
    # 2 pi 50 kHz x 340 fF x 20 kOhm = 2.136 mrad = 0.1224 deg
    # 2 pi 500 kHz x 340 fF x 20 kOhm = 21.36 mrad = 1.224 deg
    set point [ideal rx_ohm 20e3 c_ff_f 340e-15 r_ff_ohm 0.0]
    lmap frequency {50e3 500e3} {
        set hand [degrees [expr {2 * $pi * $frequency * 340e-15 * 20e3}]]
        list [format %.4f $hand] [near [expr {90.0 - [cisizer::inductor::phase $point $frequency]}] $hand 10]
    }
} {{0.1224 1} {1.2240 1}}

test inductor-1.9 {with C_FF the inductance is (C + C_FF) R_X^2} {
    # (8 pF + 340 fF) x (20 kOhm)^2 = 3336 uH
    near [cisizer::inductor::inductance [ideal rx_ohm 20e3 c_ff_f 340e-15 r_ff_ohm 0.0] 100e3] 3336.0 0.5
} 1

# Largest stable drive, by hand. A W- stage of gm into C1 gives one
# delay tau = C1 / gm, so Y_in = 1 / (s L (1 + s tau)) with L = C R_X^2,
# and the input node adds s C_in. With a drive Rs the node's equation is
#   s^3 L tau C_in + s^2 (L tau / Rs + L C_in) + s L / Rs + 1 = 0
# and Routh asks (L tau / Rs + L C_in) L / Rs > L tau C_in, that is
#   Rs < L / (2 tau) (1 + sqrt(1 + 4 tau^2 / (L C_in))).
proc routh_drive {rx c tau cin} {
    set inductance [expr {$c * $rx * $rx}]
    expr {$inductance / (2.0 * $tau) * (1.0 + sqrt(1.0 + 4.0 * $tau * $tau / ($inductance * $cin))) / 1000.0}
}

proc delay_point {rx c tau cin} {
    ideal rx_ohm $rx c_f $c buffer_model [wn_delay $tau] c_node_f $cin
}

test inductor-1.10 {the largest stable drive of one delay and C_in is the Routh bound, within 10 %} {
    # L = 8 pF x 3.147k^2 = 79.23 uH, tau 8 ns: 0.5 pF gives 18.48 kOhm,
    # 5 pF gives 11.31 kOhm; L / tau alone would say 9.90 kOhm
    lmap cin {0.5e-12 5e-12} {
        set hand [routh_drive 3147.0 8e-12 8e-9 $cin]
        list [format %.2f $hand] [near [cisizer::inductor::stable_drive [delay_point 3147.0 8e-12 8e-9 $cin]] $hand 10]
    }
} {{18.48 1} {11.31 1}}

test inductor-1.11 {with twice the delay the drive follows the Routh bound again} {
    # tau 16 ns, C_in 0.5 pF: 79.23 uH / 32 ns x (1 + sqrt(1 + 25.85)) = 15.31 kOhm
    set hand [routh_drive 3147.0 8e-12 16e-9 0.5e-12]
    list [format %.2f $hand] [near [cisizer::inductor::stable_drive [delay_point 3147.0 8e-12 16e-9 0.5e-12]] $hand 10]
} {15.31 1}

# complex numbers
test inductor-2.1 {plus, minus, times and over against hand values} {
    lmap value [list \
        [cisizer::inductor::plus {1.0 2.0} {3.0 -5.0}] \
        [cisizer::inductor::minus {1.0 2.0} {3.0 -5.0}] \
        [cisizer::inductor::times {1.0 2.0} {3.0 -5.0}] \
        [cisizer::inductor::times {0.0 1.0} {0.0 1.0}] \
        [cisizer::inductor::over {13.0 1.0} {3.0 -5.0}] \
        [cisizer::inductor::over {1.0 0.0} {0.0 2.0}] \
        [cisizer::inductor::over {2.0 0.0} {1.0 1.0}]] {
        lmap part $value {format %.6g $part}
    }
} {{4 -3} {-2 7} {13 1} {-1 0} {1 2} {0 -0.5} {1 -1}}

# 1 / 2j = -0.5j and 1 / (1 + 2j) = 0.2 - 0.4j, whether the parts are
# written as integers or not
test inductor-2.2 {over gives the same quotient for integer parts} {
    lmap {a b} {{1 0} {0 2} {1 0} {1 2} {1 0} {1.0 2.0}} {
        lmap part [cisizer::inductor::over $a $b] {format %.6g $part}
    }
} {{0 -0.5} {0.2 -0.4} {0.2 -0.4}}

# refusals
# hand predictions: R_X 20 and 3 kOhm, phases 90 and 91 deg at code 0,
# drive 20 kOhm at code 15, supply 160 uA
proc hand_predictions {} {
    set points {}
    foreach corner {tt ss_hot ff_cold} {
        dict set points $corner 0 {rx_ohm 20000.0 phase_low_deg 90.0 phase_high_deg 91.0 drive_kohm 1e6}
        dict set points $corner 15 {rx_ohm 3000.0 phase_low_deg 90.0 phase_high_deg 91.0 drive_kohm 20.0}
    }
    dict create codes {0 1.0 15 16.0} points $points
}

# Refuse with some point figures changed, as corner code key value, and a supply
proc refusal {changes {supply 160.0}} {
    global spec
    set predictions [hand_predictions]
    foreach {corner code key value} $changes {
        dict set predictions points $corner $code $key $value
    }
    if {[catch {cisizer::inductor::refuse $spec $predictions [dict create total $supply]} message]} {
        return $message
    }
    return ok
}

proc ratio_at {corner low} {
    list $corner 0 rx_ohm $low $corner 15 rx_ohm 1000.0
}

test inductor-3.1 {the hand predictions pass} {
    refusal {}
} ok

test inductor-3.2 {an R_X ratio of 5.24 at any corner is refused and named, 5.26 passes} {
    lmap corner {tt ss_hot ff_cold} {
        list [refusal [ratio_at $corner 5240.0]] [refusal [ratio_at $corner 5260.0]]
    }
} {{{size: the inductor misses: R_X ratio 5.240 at tt is under 5.25; no sizes written} ok}\
    {{size: the inductor misses: R_X ratio 5.240 at ss_hot is under 5.25; no sizes written} ok}\
    {{size: the inductor misses: R_X ratio 5.240 at ff_cold is under 5.25; no sizes written} ok}}

test inductor-3.3 {a block supply of 180.1 uA is refused, 179.9 and 180 uA pass} {
    list [refusal {} 180.1] [refusal {} 179.9] [refusal {} 180.0]
} {{size: the inductor misses: block supply 180.1 uA at the top code is over 180 uA; no sizes written} ok ok}

test inductor-3.4 {a code-0 phase of 87.99 deg at 50 or 500 kHz and any corner is refused, 88.01 passes} {
    set verdicts {}
    foreach corner {tt ss_hot ff_cold} {
        foreach key {phase_low_deg phase_high_deg} {
            lappend verdicts [refusal [list $corner 0 $key 87.99]] [refusal [list $corner 0 $key 88.01]]
        }
    }
    return $verdicts
} [list \
    {size: the inductor misses: code-0 phase 87.99 deg at 50 kHz and tt is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 87.99 deg at 500 kHz and tt is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 87.99 deg at 50 kHz and ss_hot is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 87.99 deg at 500 kHz and ss_hot is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 87.99 deg at 50 kHz and ff_cold is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 87.99 deg at 500 kHz and ff_cold is outside 88 to 92 deg; no sizes written} ok]

test inductor-3.5 {a code-0 phase of 92.01 deg at 50 or 500 kHz and any corner is refused, 91.99 passes} {
    set verdicts {}
    foreach corner {tt ss_hot ff_cold} {
        foreach key {phase_low_deg phase_high_deg} {
            lappend verdicts [refusal [list $corner 0 $key 92.01]] [refusal [list $corner 0 $key 91.99]]
        }
    }
    return $verdicts
} [list \
    {size: the inductor misses: code-0 phase 92.01 deg at 50 kHz and tt is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 92.01 deg at 500 kHz and tt is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 92.01 deg at 50 kHz and ss_hot is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 92.01 deg at 500 kHz and ss_hot is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 92.01 deg at 50 kHz and ff_cold is outside 88 to 92 deg; no sizes written} ok \
    {size: the inductor misses: code-0 phase 92.01 deg at 500 kHz and ff_cold is outside 88 to 92 deg; no sizes written} ok]

test inductor-3.6 {a code-15 drive of 12.49 kOhm at any corner is refused, 12.51 passes} {
    lmap corner {tt ss_hot ff_cold} {
        list [refusal [list $corner 15 drive_kohm 12.49]] [refusal [list $corner 15 drive_kohm 12.51]]
    }
} {{{size: the inductor misses: largest stable drive 12.49 kOhm at code 15 and tt is under 12.5 kOhm; no sizes written} ok}\
    {{size: the inductor misses: largest stable drive 12.49 kOhm at code 15 and ss_hot is under 12.5 kOhm; no sizes written} ok}\
    {{size: the inductor misses: largest stable drive 12.49 kOhm at code 15 and ff_cold is under 12.5 kOhm; no sizes written} ok}}

test inductor-3.7 {with unequal corners only the one past the limit is named, in either order} {
    list \
        [refusal [concat [ratio_at tt 5240.0] [ratio_at ss_hot 5300.0]]] \
        [refusal [concat [ratio_at tt 5300.0] [ratio_at ss_hot 5240.0]]] \
        [refusal {tt 15 drive_kohm 12.6 ff_cold 15 drive_kohm 12.4}] \
        [refusal {tt 15 drive_kohm 12.4 ff_cold 15 drive_kohm 12.6}] \
        [refusal {tt 0 phase_high_deg 92.5 ss_hot 0 phase_high_deg 91.5}] \
        [refusal {tt 0 phase_high_deg 91.5 ss_hot 0 phase_high_deg 92.5}]
} {{size: the inductor misses: R_X ratio 5.240 at tt is under 5.25; no sizes written}\
    {size: the inductor misses: R_X ratio 5.240 at ss_hot is under 5.25; no sizes written}\
    {size: the inductor misses: largest stable drive 12.40 kOhm at code 15 and ff_cold is under 12.5 kOhm; no sizes written}\
    {size: the inductor misses: largest stable drive 12.40 kOhm at code 15 and tt is under 12.5 kOhm; no sizes written}\
    {size: the inductor misses: code-0 phase 92.50 deg at 500 kHz and tt is outside 88 to 92 deg; no sizes written}\
    {size: the inductor misses: code-0 phase 92.50 deg at 500 kHz and ss_hot is outside 88 to 92 deg; no sizes written}}

test inductor-3.8 {every miss is listed, corner by corner with the supply last} {
    refusal {ss_hot 15 drive_kohm 12.0 tt 0 phase_low_deg 87.0} 181.0
} {size: the inductor misses: code-0 phase 87.00 deg at 50 kHz and tt is outside 88 to 92 deg; largest stable drive 12.00 kOhm at code 15 and ss_hot is under 12.5 kOhm; block supply 181.0 uA at the top code is over 180 uA; no sizes written}

test inductor-3.9 {the phase is judged at code 0 only and the drive at the top code only} {
    refusal {tt 15 phase_low_deg 87.0 tt 15 phase_high_deg 93.0 tt 0 drive_kohm 5.0}
} ok

# check comparison
# hand predictions in the shape of inductor::kept
set keptPredictions {points {
    ss_hot {0 {phase_low_deg 90.07 phase_high_deg 90.97 l_uh 6533.5 drive_kohm 1e6}}
    tt {0 {phase_low_deg 90.07 phase_high_deg 91.02 l_uh 3604.7 drive_kohm 1e6}
        15 {phase_low_deg 89.94 phase_high_deg 91.2 l_uh 83.3 drive_kohm 19.9}}
    ff_cold {15 {phase_low_deg 89.93 phase_high_deg 91.04 l_uh 57.2 drive_kohm 15.9}}
}}

# Make results as inductor::simulate gives them, each run's printed
# figures matching the prediction, then apply changes as run key value
proc hand_results {changes} {
    global spec keptPredictions
    set results {}
    dict for {name run} [cisizer::inductor::check_runs $spec] {
        set predicted [dict get $keptPredictions points [dict get $run corner] [dict get $run code]]
        foreach figure [dict get $run printed] {
            dict set run $figure [expr {$figure eq "z1_off_v" ? 0.01 : $figure eq "ring_ratio" ? 0.02
                : [dict get $predicted $figure]}]
        }
        dict set results $name $run
    }
    foreach {name key value} $changes {
        if {$value eq "none"} {
            dict unset results $name $key
        } else {
            dict set results $name $key $value
        }
    }
    return $results
}

# Compare and return each row's label, place and verdict
proc compared {changes} {
    global keptPredictions
    lmap row [cisizer::inductor::compare $keptPredictions [hand_results $changes]] {
        lassign $row label where - - - - ok
        list $label $where $ok
    }
}

# Return the verdict of the one row with the label at the place
proc verdict_of {changes label where} {
    set found {}
    foreach row [compared $changes] {
        if {[lindex $row 0] eq $label && [lindex $row 1] eq $where} {
            lappend found [lindex $row 2]
        }
    }
    return $found
}

test inductor-4.1 {the check runs are the phase at ss_hot code 0, L at tt codes 0 and 15, and the kick at ff_cold code 15} {
    dict for {name run} [cisizer::inductor::check_runs $spec] {
        lappend listed $name [dict get $run bench] [dict get $run corner] [dict get $run code] [dict get $run printed]
    }
    return $listed
} {phase_0 phase ss_hot 0 {z1_off_v phase_low_deg phase_high_deg l_uh} l_0 phase tt 0 {z1_off_v l_uh}\
    l_15 phase tt 15 {z1_off_v l_uh} kick_15 kick ff_cold 15 ring_ratio}

test inductor-4.2 {results equal to the predictions give eight rows, all ok} {
    compared {}
} {{{Z1 - VCM} {ss_hot, code 0} 1} {{phase 50 kHz} {ss_hot, code 0} 1} {{phase 500 kHz} {ss_hot, code 0} 1}\
    {{Z1 - VCM} {tt, code 0} 1} {{L 100 kHz} {tt, code 0} 1} {{Z1 - VCM} {tt, code 15} 1} {{L 100 kHz} {tt, code 15} 1}\
    {{kick ring} {ff_cold, code 15, drive predicted stable to 15.9 kOhm} 1}}

test inductor-4.3 {a phase 0.49 deg off either way passes, 0.51 deg fails, at 50 and 500 kHz} {
    set verdicts {}
    foreach key {phase_low_deg phase_high_deg} label {{phase 50 kHz} {phase 500 kHz}} predicted {90.07 90.97} {
        foreach off {0.49 -0.49 0.51 -0.51} {
            lappend verdicts [verdict_of [list phase_0 $key [expr {$predicted + $off}]] $label {ss_hot, code 0}]
        }
    }
    return $verdicts
} {1 1 0 0 1 1 0 0}

# The error is (predicted - simulated) / simulated, so a simulated L of
# predicted / (1 + e) gives an error e.
test inductor-4.4 {an L 14.9 % off either way passes, 15.1 % fails, at codes 0 and 15} {
    set verdicts {}
    foreach name {l_0 l_15} code {0 15} predicted {3604.7 83.3} {
        foreach error {0.149 -0.149 0.151 -0.151} {
            lappend verdicts [verdict_of [list $name l_uh [expr {$predicted / (1.0 + $error)}]] \
                {L 100 kHz} "tt, code $code"]
        }
    }
    return $verdicts
} {1 1 0 0 1 1 0 0}

test inductor-4.5 {a ring ratio of 0.099 and 0.1 passes, 0.101 fails} {
    lmap ring {0.099 0.1 0.101 1.5} {
        verdict_of [list kick_15 ring_ratio $ring] {kick ring} {ff_cold, code 15, drive predicted stable to 15.9 kOhm}
    }
} {1 1 0 0}

test inductor-4.6 {a Z1 offset of 0.299 V either way passes, 0.301 V either way fails, in every run} {
    set verdicts {}
    foreach name {phase_0 l_0 l_15} where {{ss_hot, code 0} {tt, code 0} {tt, code 15}} {
        lappend verdicts [lmap offset {0.299 -0.299 0.301 -0.301} {
            verdict_of [list $name z1_off_v $offset] {Z1 - VCM} $where
        }]
    }
    return $verdicts
} {{1 1 0 0} {1 1 0 0} {1 1 0 0}}

test inductor-4.7 {a run without a prediction at its corner and code fails} -body {
    global keptPredictions
    set results [hand_results {}]
    dict set results l_15 code 8
    cisizer::inductor::compare $keptPredictions $results
} -returnCodes error -match glob -result *

# A run that lacks one of its printed figures cannot be judged, so the
# comparison must fail rather than drop the row.
test inductor-4.8 {a run without any one of its printed figures fails the comparison} {
    set failed {}
    dict for {name run} [cisizer::inductor::check_runs $spec] {
        foreach figure [dict get $run printed] {
            lappend failed $name.$figure [catch {compared [list $name $figure none]}]
        }
    }
    return $failed
} {phase_0.z1_off_v 1 phase_0.phase_low_deg 1 phase_0.phase_high_deg 1 phase_0.l_uh 1 l_0.z1_off_v 1 l_0.l_uh 1\
    l_15.z1_off_v 1 l_15.l_uh 1 kick_15.ring_ratio 1}

test inductor-4.9 {a row line shows the prediction, the error and the verdict} {
    list [cisizer::inductor::row_line {{phase 50 kHz} {ss_hot, code 0} 90.07 90.58 {-0.51 deg} {0.5 deg} 0}] \
        [cisizer::inductor::row_line {{kick ring} {ff_cold, code 15} {} 0.099 {} {at most 0.1} 1}]
} {{check: inductor phase 50 kHz at ss_hot, code 0: predicted 90.07  simulated 90.58  error -0.51 deg  limit 0.5 deg  MISS}\
    {check: inductor kick ring at ff_cold, code 15: simulated 0.099  limit at most 0.1  ok}}

# size refusals from case files
# Each case is spec/cccfoa.spec with one value changed. Past cases:
#   drive_past   buffer.bandwidths.wn_inductor 18 MHz, ff_cold drive 12.23 kOhm
#   supply_past  i_s_ua 10, 183.5 uA with the DAC as sized
#   ratio_past   dac.i_base_ua 2.0, ff_cold ratio 3.837
#   phase_past   feedforward.c_ff 620 fF, ss_hot 500 kHz phase 87.97 deg
# Inside cases: wn_inductor 20 MHz (12.77 kOhm), i_s_ua 9 (178.75 uA),
# i_s_ua 6 in place of an I_base just under 1.3 uA, which the DAC's whole
# units of 1 uA cannot take, and c_ff 600 fF (88.14 deg).
set refused {
    drive_past  {largest stable drive [0-9.]+ kOhm at code 15 and ff_cold is under 12\.5 kOhm}
    supply_past {block supply 18[0-9]\.[0-9] uA at the top code is over 180 uA}
    ratio_past  {R_X ratio [0-9.]+ at tt is under 5\.25(; R_X ratio [0-9.]+ at [a-z_]+ is under 5\.25)*}
    phase_past  {code-0 phase 8[0-9.]+ deg at 500 kHz and ss_hot is outside 88 to 92 deg}
}

test inductor-5.1 {the case files differ from the specification in one value each} {
    set channel [open spec/cccfoa.spec]
    set reference [split [read $channel] \n]
    close $channel
    lmap name {drive_past drive_inside supply_past supply_inside ratio_past ratio_inside phase_past phase_inside} {
        set channel [open [file join $cases $name.spec]]
        set lines [split [read $channel] \n]
        close $channel
        set changed 0
        foreach line $lines other $reference {
            incr changed [expr {$line ne $other}]
        }
        list $name $changed
    }
} {{drive_past 1} {drive_inside 1} {supply_past 1} {supply_inside 1} {ratio_past 1} {ratio_inside 1} {phase_past 1} {phase_inside 1}}

test inductor-5.2 {each past case is refused with one cisizer line naming its limit, and nothing is written} -body {
    lmap {name pattern} $refused {
        set out [file join $scratch $name]
        lassign [cisizer_run size -spec [file join tests cases inductor $name.spec] -out $out] status output
        set lines [lsearch -all -inline -regexp [split $output \n] {^cisizer:}]
        list $name $status [file exists $out] [llength $lines] \
            [regexp "^cisizer: size: the inductor misses: $pattern; no sizes written$" [lindex $lines 0]]
    }
} -output * -match glob -result {{drive_past 1 0 1 1} {supply_past 1 0 1 1} {ratio_past 1 0 1 1} {phase_past 1 0 1 1}}

test inductor-5.3 {each inside case is sized and written} -body {
    lmap name {drive_inside supply_inside ratio_inside phase_inside} {
        set out [file join $scratch $name]
        lassign [cisizer_run size -spec [file join tests cases inductor $name.spec] -out $out] status output
        list $name $status [file exists [file join $out sizes.tcl]] \
            [llength [lsearch -all -regexp [split $output \n] {^cisizer:}]]
    }
} -output * -match glob -result {{drive_inside 0 1 0} {supply_inside 0 1 0} {ratio_inside 0 1 0} {phase_inside 0 1 0}}

cleanupTests

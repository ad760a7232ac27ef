# Inductor bench figures on stand-in circuits

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set spec [cisizer::spec::read [file join $root spec cccfoa.spec]]
set kit [dict get $spec kit]
set benches [file join $root benches]
set cases [file join $root tests cases inductor]
set scratch [file join $root build tests decks_inductor]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]

# The cap_cmim of the decks, 73 um square, at tt and 27 degC: 1.5 fF/um^2
# of area and 40 aF/um of edge, 7.99350 pF + 11.68 fF = 8.00518 pF
set mim [expr {1.5e-15 * 73 * 73 + 40e-18 * 2 * (73 + 73)}]

# Compare a printed figure with its hand value
proc near {printed value hand {relative 1e-4}} {
    if {abs($value - $hand) <= $relative * abs($hand)} {
        return ok
    }
    return "$printed $value, not $hand"
}

proc run_folder {name} {
    global scratch
    file join $scratch $name
}

# Prepare a run folder with an inductor deck at tt on a stand-in
# The stand-in takes the place of both cells as cells.spice, which the
# corner header includes ahead of the deck, as the check does.
proc add_run {name bench standin parameters {probes {}}} {
    global spec kit benches cases
    set header [cisizer::check::header $spec tt "decks_inductor test: inductor_$bench on $standin, run $name"]
    set deck [cisizer::check::compose $header [cisizer::check::read_deck $benches inductor $bench] \
        $parameters $probes]
    set folder [run_folder $name]
    cisizer::ngspice::prepare $folder $kit $deck
    file copy [file join $cases $standin] [file join $folder cells.spice]
}

proc finished {total folder done} {
    global clean
    lappend clean $folder
    puts "decks_inductor: $done/$total [file tail $folder]"
    flush stdout
}

# Read figures of a run that ngspice finished cleanly
proc figures_of {name names} {
    global clean batchProblem
    set folder [run_folder $name]
    if {$folder ni $clean} {
        return -code error "run $name did not finish cleanly: $batchProblem"
    }
    cisizer::check::figures $folder $names
}

# Compare each printed figure with its hand value
proc judge {name hands {relative 1e-4}} {
    set values [figures_of $name [dict keys $hands]]
    lmap {printed hand} $hands {near $printed [dict get $values $printed] $hand $relative}
}

# Judge one printed figure as the check does, from a one-run result
proc verdict {name run figure} {
    set value [dict get [figures_of $name [list $figure]] $figure]
    set predictions {points {ff_cold {15 {drive_kohm 15.9}}} }
    set results [dict create $run [dict create corner ff_cold code 15 printed [list $figure] $figure $value]]
    set row [lindex [cisizer::inductor::compare $predictions $results] 0]
    expr {[lindex $row 6] ? "inside" : "past"}
}

proc without_folder {folder message} {
    set prefix "run $folder: "
    if {[string first $prefix $message] == 0} {
        return [string range $message [string length $prefix] end]
    }
    return $message
}

# Read figures from a log written by hand
proc figures_from_log {name text names} {
    set folder [run_folder $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne "none"} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[catch {cisizer::check::figures $folder $names} message]} {
        return [without_folder $folder $message]
    }
    return "no error"
}

# Return the phase in degrees and the L in uH of a complex impedance
proc reading {real imaginary frequency} {
    global pi
    list [expr {atan2($imaginary, $real) * 180.0 / $pi}] [expr {$imaginary / (2 * $pi * $frequency) * 1e6}]
}

# Z_in of the gyrator stand-in, Y_in = 1/R_Z + 1 / (R_X^2 (1/R_Z + s C))
proc gyrator_by_hand {rx rz frequency} {
    global pi mim
    set omega [expr {2 * $pi * $frequency}]
    set real [expr {$rx * $rx / $rz}]
    set imaginary [expr {$rx * $rx * $omega * $mim}]
    set scale [expr {$real * $real + $imaginary * $imaginary}]
    set yReal [expr {1.0 / $rz + $real / $scale}]
    set yImaginary [expr {-$imaginary / $scale}]
    set scale [expr {$yReal * $yReal + $yImaginary * $yImaginary}]
    reading [expr {$yReal / $scale}] [expr {-$yImaginary / $scale}] $frequency
}

# Z_in of the tank stand-in, R + s L with C across it
proc tank_by_hand {resistance inductance capacitance frequency} {
    global pi
    set omega [expr {2 * $pi * $frequency}]
    set yReal [expr {$resistance / ($resistance * $resistance + $omega * $omega * $inductance * $inductance)}]
    set yImaginary [expr {-$omega * $inductance / ($resistance * $resistance + $omega * $omega * $inductance * $inductance)
        + $omega * $capacitance}]
    set scale [expr {$yReal * $yReal + $yImaginary * $yImaginary}]
    reading [expr {$yReal / $scale}] [expr {-$yImaginary / $scale}] $frequency
}

# Phase bench hands from a by-hand proc at 50 kHz, 500 kHz and 100 kHz
proc phase_hands {command} {
    lassign [{*}$command 50e3] low
    lassign [{*}$command 500e3] high
    lassign [{*}$command 100e3] - inductance
    list phase_low_deg $low phase_high_deg $high l_uh $inductance
}

# Ring ratio by hand. The input node is Cz, L and a conductance G in
# parallel, ringing at wd = pi rad/us (a 2 us period, so that 18 us holds
# nine) and decaying at alpha = G / (2 Cz). The kick is taken as a 1 uA
# rectangle from 10.5 to 111.5 ns, the same charge and centre as the
# bench's pulse, and each response to its edges is e^(-alpha t) sin(wd t).
proc kick_response {alpha t} {
    global pi
    set value 0.0
    foreach edge {10.5e-9 111.5e-9} sign {1.0 -1.0} {
        if {$t > $edge} {
            set elapsed [expr {$t - $edge}]
            set value [expr {$value + $sign * exp(-$alpha * $elapsed) * sin($pi * 1e6 * $elapsed)}]
        }
    }
    return $value
}

proc swing {alpha from to} {
    set high -1e300
    set low 1e300
    for {set step 0} {$step <= 4000} {incr step} {
        set value [kick_response $alpha [expr {$from + ($to - $from) * $step / 4000.0}]]
        set high [expr {max($high, $value)}]
        set low [expr {min($low, $value)}]
    }
    expr {$high - $low}
}

proc ring_by_hand {alpha} {
    expr {[swing $alpha 18e-6 20e-6] / [swing $alpha 0 2e-6]}
}

# Tank parameters for a decay alpha with Cz 10 pF: L = 1 / (Cz (wd^2 +
# alpha^2)), G = 2 alpha Cz from rs when positive, else from z_g with rs
# open
proc kick_parameters {alpha} {
    global pi
    set capacitance 10e-12
    set conductance [expr {2.0 * $alpha * $capacitance}]
    set inductance [expr {1.0 / ($capacitance * ($pi * $pi * 1e12 + $alpha * $alpha))}]
    if {$conductance > 0} {
        set rs [expr {1.0 / $conductance}]
        set zg 0
    } else {
        set rs 1e12
        set zg [expr {$conductance - 1e-12}]
    }
    list z_off_v 0 tank_c [expr {$inductance * 1e-6}] tank_r 1e15 z_c $capacitance z_g $zg rs $rs
}

# gyrator, L = C R_X^2
add_run gyrator_20k phase standin_gyrator.spice {rx_ohm 20k rz_ohm 1e12 wn_gain -1}
add_run gyrator_3k phase standin_gyrator.spice {rx_ohm 3147 rz_ohm 1e12 wn_gain -1}
add_run gyrator_rz phase standin_gyrator.spice {rx_ohm 20k rz_ohm 10meg wn_gain -1}
add_run gyrator_follower phase standin_gyrator.spice {rx_ohm 20k rz_ohm 1e12 wn_gain 1}

# tank, L = tank_c x 1e6 in series with 1e6 / tank_r
add_run tank_series phase standin_tank.spice {z_off_v 0 tank_c 1n tank_r 91.16k z_c 0 z_g 0}
add_run tank_shunt phase standin_tank.spice {z_off_v 0 tank_c 1n tank_r 91.16k z_c 100p z_g 0}

# Z1 offset, held by the tank's integrator
foreach offset {0.299 0.301 -0.301 -0.299} {
    add_run offset_$offset phase standin_tank.spice [list z_off_v $offset tank_c 1n tank_r 1e9 z_c 0 z_g 0]
}

# kick
foreach {name alpha} {growing -0.02e6 lossless 0 past 0.1282e6 inside 0.1293e6 damped 0.5e6} {
    set alphas($name) $alpha
    add_run kick_$name kick standin_tank.spice [kick_parameters $alpha]
}

# print l_uh once ahead of the bench's own print
add_run gyrator_twice phase standin_gyrator.spice {rx_ohm 20k rz_ohm 1e12 wn_gain -1} {{let l_uh = 1} {print l_uh}}

# Run the stand-ins, two at a time
set folders [glob -type d -directory $scratch *]

# Run the kick on a stand-in that aborts the transient at 5 us on its
# own, because a failing run stops the batch
add_run kick_abort kick standin_abort.spice [kick_parameters 0.5e6]
set abortProblem ""
catch {cisizer::ngspice::run_all [list [run_folder kick_abort]] 1 $kit [list finished 1]} abortProblem
set clean {}
set batchProblem ""
puts "decks_inductor: [llength $folders] runs in $scratch"
flush stdout
if {[catch {cisizer::ngspice::run_all $folders 2 $kit [list finished [llength $folders]]} batchProblem]} {
    puts "decks_inductor: $batchProblem"
}

test decks_inductor-1.1 {the cap_cmim of the decks is 8.00518 pF by its model's area and edge terms} {
    format %.5e $mim
} 8.00518e-12

# phase bench on the gyrator
test decks_inductor-2.1 {R_X 20 kOhm with no R_Z gives 90 deg and C R_X^2 = 3202.07 uH, Z1 at VCM} {
    # 8.00518 pF x (20 kOhm)^2 = 3202.072 uH
    set values [figures_of gyrator_20k {z1_off_v}]
    concat [judge gyrator_20k [phase_hands {gyrator_by_hand 20e3 1e18}]] \
        [expr {abs([dict get $values z1_off_v]) < 1e-6}]
} {ok ok ok 1}

test decks_inductor-2.2 {R_X 3.147 kOhm gives C R_X^2 = 79.280 uH} {
    # 8.00518 pF x (3.147 kOhm)^2 = 79.2802 uH
    list [judge gyrator_3k {l_uh 79.2802}] [judge gyrator_3k [phase_hands {gyrator_by_hand 3147.0 1e18}]]
} {ok {ok ok ok}}

test decks_inductor-2.3 {R_Z of 10 MOhm at each Z gives 87.717 and 89.715 deg, L 3202.05 uH} {
    # Y_in = 1/R_Z + 1 / (R_X^2 (1/R_Z + j w C)); at 50 kHz Z_in is about
    # R_X^2/R_Z = 40 Ohm in series with j w L = 1006 Ohm
    set hands [phase_hands {gyrator_by_hand 20e3 10e6}]
    list [dict map {key value} $hands {format %.3f $value}] [judge gyrator_rz $hands]
} {{phase_low_deg 87.717 phase_high_deg 89.715 l_uh 3202.046} {ok ok ok}}

test decks_inductor-2.4 {a W- that follows IN makes a capacitor, -90 deg and a negative L} {
    judge gyrator_follower {phase_low_deg -90.0 phase_high_deg -90.0 l_uh -3202.072}
} {ok ok ok}

# phase bench on the tank
test decks_inductor-3.1 {1 mH with 10.97 Ohm in series gives 88.000 and 89.800 deg} {
    # atan(2 pi 50 kHz x 1 mH / (1e6 / 91.16k)) = atan(314.16 / 10.970) = 88.000 deg
    set hands [phase_hands [list tank_by_hand [expr {1e6 / 91.16e3}] 1e-3 0.0]]
    list [dict map {key value} $hands {format %.3f $value}] [judge tank_series $hands]
} {{phase_low_deg 88.000 phase_high_deg 89.800 l_uh 1000.000} {ok ok ok}}

# The tank with 100 pF across it resonates at 503.3 kHz, just over the
# 500 kHz end of the phase sweep.
test decks_inductor-3.2 {100 pF across the tank raises L at 100 kHz to L / (1 - w^2 L C) and pulls 500 kHz to 75 deg} {
    # 1 / (1 - (2 pi 100 kHz)^2 x 1 mH x 100 pF) = 1 / (1 - 0.03948) = 1.0411
    set hands [phase_hands [list tank_by_hand [expr {1e6 / 91.16e3}] 1e-3 100e-12]]
    list [dict map {key value} $hands {format %.3f $value}] [judge tank_shunt $hands]
} {{phase_low_deg 87.980 phase_high_deg 74.996 l_uh 1041.087} {ok ok ok}}

# Z1 offset
test decks_inductor-4.1 {Z1 offsets of +0.299 and -0.299 V read back and pass, +0.301 and -0.301 V fail} {
    lmap offset {0.299 0.301 -0.301 -0.299} {
        list [judge offset_$offset [list z1_off_v $offset]] [verdict offset_$offset l_0 z1_off_v]
    }
} {{ok inside} {ok past} {ok past} {ok inside}}

# kick bench on the tank
test decks_inductor-5.1 {a node growing at 0.02 /us reads e^(0.36) = 1.433, past} {
    set hand [ring_by_hand $alphas(growing)]
    list [format %.4f $hand] [judge kick_growing [list ring_ratio $hand] 2e-3] [verdict kick_growing kick_15 ring_ratio]
} {1.4333 ok past}

test decks_inductor-5.2 {a lossless node reads about 1, past} {
    set hand [ring_by_hand $alphas(lossless)]
    list [format %.4f $hand] [judge kick_lossless [list ring_ratio $hand] 2e-3] [verdict kick_lossless kick_15 ring_ratio]
} {1.0063 ok past}

test decks_inductor-5.3 {a node decaying at 0.1282 /us reads 0.1010, just past} {
    set hand [ring_by_hand $alphas(past)]
    list [format %.4f $hand] [judge kick_past [list ring_ratio $hand] 2e-3] [verdict kick_past kick_15 ring_ratio]
} {0.1010 ok past}

test decks_inductor-5.4 {a node decaying at 0.1293 /us reads 0.0991, just inside} {
    set hand [ring_by_hand $alphas(inside)]
    list [format %.4f $hand] [judge kick_inside [list ring_ratio $hand] 2e-3] [verdict kick_inside kick_15 ring_ratio]
} {0.0991 ok inside}

test decks_inductor-5.5 {a well-damped node at 0.5 /us reads about 1.3e-4, inside} {
    set hand [ring_by_hand $alphas(damped)]
    list [format %.2e $hand] [judge kick_damped [list ring_ratio $hand] 2e-3] [verdict kick_damped kick_15 ring_ratio]
} {1.32e-04 ok inside}

test decks_inductor-5.6 {an aborted kick prints no ring ratio and says where it stopped} {
    set channel [open [file join [run_folder kick_abort] run.log]]
    set log [read $channel]
    close $channel
    list [regexp -line {^ring_ratio} $log] [regexp {kick: the transient stopped at 5(\.0*)?[eE]-0?6 s, before 20 us} $log] \
        [string match "*kick_abort: ngspice*" $abortProblem]
} {0 1 1}

# missing, repeated and garbled figures
test decks_inductor-6.1 {an L printed twice fails in the figures read} {
    catch {figures_of gyrator_twice {l_uh}} message
    without_folder [run_folder gyrator_twice] $message
} {run.log holds l_uh more than once}

test decks_inductor-6.2 {a log without the 500 kHz phase fails} {
    figures_from_log log_missing "z1_off_v = 1.0e-03\nphase_low_deg = 8.8e+01\nl_uh = 3.2e+03\n" \
        {z1_off_v phase_low_deg phase_high_deg l_uh}
} {run.log holds no value of phase_high_deg}

test decks_inductor-6.3 {a log without the ring ratio fails} {
    figures_from_log log_no_ring "pp_early            =  1.869743e-02 from=  0.000000e+00 to=  2.000000e-06\n" ring_ratio
} {run.log holds no value of ring_ratio}

test decks_inductor-6.4 {a ring ratio printed as nan fails} {
    figures_from_log log_nan "ring_ratio = nan\n" ring_ratio
} {ring_ratio is 'nan', not a number}

test decks_inductor-6.5 {a complex L fails} {
    figures_from_log log_complex "l_uh = 1.285427e+01,3.202072e+03\n" l_uh
} {l_uh is '1.285427e+01,3.202072e+03', not a number}

test decks_inductor-6.6 {a phase with trailing text fails} {
    figures_from_log log_trailing "phase_low_deg = 8.800017e+01 deg\n" phase_low_deg
} {phase_low_deg is '8.800017e+01 deg', not a number}

test decks_inductor-6.7 {a Z1 offset with no value fails} {
    figures_from_log log_blank "z1_off_v = \n" z1_off_v
} {z1_off_v is '', not a number}

test decks_inductor-6.8 {an empty log and no log at all fail} {
    list [figures_from_log log_empty "" ring_ratio] [figures_from_log log_none none ring_ratio]
} {{run.log is empty} {no run.log, ngspice wrote no output}}

test decks_inductor-6.9 {the phase minimum and maximum are not taken for the 50 and 500 kHz phases} {
    figures_from_log log_extremes "phase_min_deg = 8.8e+01\nphase_max_deg = 8.9e+01\n" {phase_low_deg}
} {run.log holds no value of phase_low_deg}

cleanupTests

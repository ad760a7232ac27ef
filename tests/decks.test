# Bench deck figures on stand-in circuits

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
set spec [cisizer::spec::read [file join $root spec cccfoa.spec]]
set kit [dict get $spec kit]
set benches [file join $root benches]
set cases [file join $root tests cases]
set scratch [file join $root build tests decks]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]

# Read the figure, min and max of every [[spec]] row of a limits file
proc read_limits {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set limits {}
    set row {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {[dict exists $row figure]} {
                dict set limits [dict get $row figure] \
                    [lmap key {min max} {expr {[dict exists $row $key] ? [dict get $row $key] : ""}}]
            }
            set row [expr {$table eq "spec" ? {table spec} : {}}]
            continue
        }
        if {[dict size $row] && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set row $key [string trim $value \"]
        }
    }
    return $limits
}

set limits [read_limits [file join $root signoff cccii.limits.toml]]

# Place a figure inside or past its limits
proc verdict {figure value} {
    global limits
    lassign [dict get $limits $figure] low high
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        return past
    }
    return inside
}

# Compare a printed figure with its hand value
proc near {printed value hand} {
    if {abs($value - $hand) <= 1e-4 * abs($hand)} {
        return ok
    }
    return "$printed $value, not $hand"
}

proc run_folder {name} {
    global scratch
    file join $scratch $name
}

# Prepare a run folder with a bench deck on a stand-in
proc add_run {name bench standin parameters {probes {}}} {
    global runs kit benches cases
    set header [list "* decks test: cccii_$bench on $standin, run $name" \
        ".param vdd=3.3" ".include standin.spice"]
    set deck [cisizer::check::compose $header [cisizer::check::read_deck $benches cccii $bench] \
        $parameters $probes]
    set folder [run_folder $name]
    cisizer::ngspice::prepare $folder $kit $deck
    file copy [file join $cases $standin] [file join $folder standin.spice]
    dict set runs $name bench $bench
}

proc finished {total folder done} {
    global clean
    lappend clean $folder
    puts "decks: $done/$total [file tail $folder]"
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

# Compare each printed figure with its hand value, then place the limited one
proc judge {name hands limited} {
    global runs
    set values [figures_of $name [dict keys $hands]]
    set verdicts [lmap {printed hand} $hands {near $printed [dict get $values $printed] $hand}]
    lappend verdicts [verdict [dict get $runs $name bench].$limited [dict get $values $limited]]
}

proc without_folder {folder message} {
    set prefix "run $folder: "
    if {[string first $prefix $message] == 0} {
        return [string range $message [string length $prefix] end]
    }
    return $message
}

# Run one stand-in on its own and return the error that stops it
proc failure_of {name names} {
    global kit
    set folder [run_folder $name]
    if {[catch {cisizer::ngspice::run_all [list $folder] 1 $kit [list finished 1]} message]} {
        puts "decks: $name failed"
        flush stdout
        return [without_folder $folder $message]
    }
    if {[catch {cisizer::check::figures $folder $names} message]} {
        return [without_folder $folder $message]
    }
    return "no error"
}

# Headroom nodes g1 g2 pd nd nc pc, from vss
proc nodes {g1 g2 pd nd nc pc} {
    list g1_v $g1 g2_v $g2 pd_v $pd nd_v $nd nc_v $nc pc_v $pc
}

# R_X at the two bias points
add_run rx_plain rx standin_rx.spice {rx_gain 50u rx_fixed 0}
add_run rx_under rx standin_rx.spice {rx_gain 10u rx_fixed 28u}
add_run rx_over rx standin_rx.spice {rx_gain 10u rx_fixed 27u}

# offset and Z current
add_run offset_small offset standin_offset.spice {offset_v 5.1m zdc_gain 0.3u}
add_run offset_high offset standin_offset.spice {offset_v 12.1m zdc_gain 0.51u}
add_run offset_low offset standin_offset.spice {offset_v -12.1m zdc_gain -0.51u}
add_run offset_edge_high offset standin_offset.spice {offset_v 11.9m zdc_gain -0.49u}
add_run offset_edge_low offset standin_offset.spice {offset_v -11.9m zdc_gain 0.49u}

# Z resistance
add_run zout_high zout standin_zout.spice {z_conductance 50n}
add_run zout_under zout standin_zout.spice [list z_conductance [expr {1 / 14.9e6}]]
add_run zout_over zout standin_zout.spice [list z_conductance [expr {1 / 15.1e6}]]

# phase, with a pole at 1/(2 pi 10k lag_c) and a zero at 50u/(2 pi lead_c)
add_run phase_lag phase standin_phase.spice {phase_sign 1 phase_gm 50u lag_c 0.3p lead_c 0 direct_c 0}
add_run phase_lag_past phase standin_phase.spice {phase_sign 1 phase_gm 50u lag_c 0.58p lead_c 0 direct_c 0}
add_run phase_lead phase standin_phase.spice {phase_sign 1 phase_gm 50u lag_c 0 lead_c 0.28p direct_c 0}
add_run phase_inverted phase standin_phase.spice {phase_sign -1 phase_gm 50u lag_c 0.58p lead_c 0 direct_c 0}
add_run phase_doublet phase standin_phase.spice [list phase_sign 1 phase_gm 50u \
    lag_c [expr {1 / (2 * $pi * 10e3 * 78.125e3)}] lead_c [expr {50e-6 / (2 * $pi * 64e3)}] direct_c 0]
add_run phase_crossing phase standin_phase.spice {phase_sign -1 phase_gm 50u lag_c 8p lead_c 0 direct_c 3.9p}
add_run phase_dead phase standin_phase.spice {phase_sign 1 phase_gm 0 lag_c 0.3p lead_c 0 direct_c 0}

# supply current
add_run supply_plain supply standin_supply.spice {supply_ohm 33k}
add_run supply_past supply standin_supply.spice {supply_ohm 25.3k}
add_run supply_edge supply standin_supply.spice {supply_ohm 25.5k}

# headroom
add_run headroom_first headroom standin_headroom.spice [nodes 2.95 0.60 1.95 0.70 0.95 1.90]
add_run headroom_last headroom standin_headroom.spice [nodes 2.65 0.40 1.95 0.70 0.95 1.72]
add_run headroom_middle headroom standin_headroom.spice [nodes 2.68 0.48 2.06 1.07 0.89 1.97]
add_run headroom_past headroom standin_headroom.spice [nodes 2.80 0.45 1.69 0.85 0.80 1.81]
add_run headroom_edge headroom standin_headroom.spice [nodes 2.72 0.31 1.92 0.96 1.02 2.07]
add_run headroom_ncasc headroom standin_headroom.spice [nodes 2.71 0.47 1.98 0.86 1.04 1.83]

# print the Z resistance once ahead of the bench's own print
add_run zout_twice zout standin_zout.spice {z_conductance 50n} {{let rz_mohm = 20} {print rz_mohm}}

# Run the stand-ins that must finish cleanly, two at a time
set folders [lmap name [dict keys $runs] {run_folder $name}]
set clean {}
set batchProblem ""
puts "decks: [llength $folders] runs in $scratch"
flush stdout
if {[catch {cisizer::ngspice::run_all $folders 2 $kit [list finished [llength $folders]]} batchProblem]} {
    puts "decks: $batchProblem"
}

# stand-ins that must fail, each run on its own
add_run headroom_no_pc headroom standin_headroom_no_pc.spice [nodes 2.95 0.60 1.95 0.70 0.95 1.90]
add_run zout_open zout standin_zout.spice {z_conductance 0}
add_run rx_open rx standin_rx.spice {rx_gain 0 rx_fixed 0}

# limits
test decks-1.1 {the limits of every figure are read from the sign-off file} {
    lmap figure {rx.ratio offset.vos_mv offset.zdc_ratio zout.rz_mohm phase.shift_deg
            supply.idd_ua headroom.min_v} {
        dict get $limits $figure
    }
} {{5 {}} {-12 12} {-0.5 0.5} {15 {}} {{} 1} {{} 130} {0.3 {}}}

# R_X ratio, each R_X checked so that swapped or repeated plots fail
test decks-2.1 {R_X of 20 and 1.25 kOhm give the ratio 16, inside} {
    # 1/(50 uS/V x 1 V) = 20 kOhm, 1/(50 uS/V x 16 V) = 1.25 kOhm
    judge rx_plain {rx_low_kohm 20.0 rx_high_kohm 1.25 ratio 16.0} ratio
} {ok ok ok inside}

test decks-2.2 {a fixed 28 uS at X brings the ratio just under 5, past} {
    # 1/(10 uS + 28 uS) = 26.31579 kOhm, 1/(160 uS + 28 uS) = 5.319149 kOhm,
    # ratio 188/38 = 4.947368
    judge rx_under {rx_low_kohm 26.31579 rx_high_kohm 5.319149 ratio 4.947368} ratio
} {ok ok ok past}

test decks-2.3 {a fixed 27 uS at X leaves the ratio just over 5, inside} {
    # 1/(10 uS + 27 uS) = 27.02703 kOhm, 1/(160 uS + 27 uS) = 5.347594 kOhm,
    # ratio 187/37 = 5.054054
    judge rx_over {rx_low_kohm 27.02703 rx_high_kohm 5.347594 ratio 5.054054} ratio
} {ok ok ok inside}

# offset
test decks-3.1 {an offset of 5.1 mV is read back, inside} {
    judge offset_small {vos_mv 5.1} vos_mv
} {ok inside}

test decks-3.2 {an offset of 12.1 mV is past the upper limit} {
    judge offset_high {vos_mv 12.1} vos_mv
} {ok past}

test decks-3.3 {an offset of -12.1 mV is past the lower limit} {
    judge offset_low {vos_mv -12.1} vos_mv
} {ok past}

test decks-3.4 {offsets of 11.9 and -11.9 mV are inside} {
    concat [judge offset_edge_high {vos_mv 11.9} vos_mv] [judge offset_edge_low {vos_mv -11.9} vos_mv]
} {ok inside ok inside}

# Z current over I0, V(ib) = 1 uA x 1 MOhm = 1 V
test decks-4.1 {a Z current of 0.3 uA at I0 = 1 uA gives the ratio 0.3, inside} {
    # 0.3 uS x 1 V / 1 uA = 0.3
    judge offset_small {zdc_ratio 0.3} zdc_ratio
} {ok inside}

test decks-4.2 {a Z current of 0.51 I0 out of Z is past the upper limit} {
    judge offset_high {zdc_ratio 0.51} zdc_ratio
} {ok past}

test decks-4.3 {a Z current of 0.51 I0 into Z is past the lower limit} {
    judge offset_low {zdc_ratio -0.51} zdc_ratio
} {ok past}

test decks-4.4 {Z currents of -0.49 and 0.49 I0 are inside} {
    concat [judge offset_edge_high {zdc_ratio -0.49} zdc_ratio] \
        [judge offset_edge_low {zdc_ratio 0.49} zdc_ratio]
} {ok inside ok inside}

# Z resistance
test decks-5.1 {50 nS at Z reads as 20 MOhm, inside} {
    # 1/50 nS = 20 MOhm
    judge zout_high {rz_mohm 20.0} rz_mohm
} {ok inside}

test decks-5.2 {14.9 MOhm at Z is past the limit} {
    judge zout_under {rz_mohm 14.9} rz_mohm
} {ok past}

test decks-5.3 {15.1 MOhm at Z is inside} {
    judge zout_over {rz_mohm 15.1} rz_mohm
} {ok inside}

# phase from 10 kHz to 500 kHz
# ngspice 45 spreads the 85 points of dec 50 evenly from 10 kHz to exactly
# 500 kHz, so point 42 is sqrt(10k x 500k) = 70.71 kHz.
test decks-6.1 {a lag pole at 53.05 MHz gives a shift of 0.529 deg, inside} {
    # fp = 1/(2 pi 10k 0.3p) = 53.05165 MHz,
    # atan(500k/fp) - atan(10k/fp) = 0.5291840 deg, gain 50 uS/sqrt(1 + (10k/fp)^2)
    judge phase_lag {shift_deg 0.5291840 gain_us 50.0} shift_deg
} {ok ok inside}

test decks-6.2 {a lag pole at 27.44 MHz gives a shift of 1.023 deg, past} {
    # fp = 1/(2 pi 10k 0.58p) = 27.44051 MHz, atan(500k/fp) - atan(10k/fp) = 1.023004 deg
    judge phase_lag_past {shift_deg 1.023004 gain_us 50.0} shift_deg
} {ok ok past}

test decks-6.3 {a lead zero at 28.42 MHz gives a rising shift of 0.988 deg, inside} {
    # fz = 50u/(2 pi 0.28p) = 28.42053 MHz, atan(500k/fz) - atan(10k/fz) = 0.9877360 deg
    judge phase_lead {shift_deg 0.9877360 gain_us 50.0} shift_deg
} {ok ok inside}

test decks-6.4 {the lag of decks-6.2 inverted, near 180 deg, gives the same shift} {
    judge phase_inverted {shift_deg 1.023004 gain_us 50.0} shift_deg
} {ok ok past}

test decks-6.5 {a doublet whose shift peaks mid-sweep and is 0 at the end is past} {
    # fz = 64 kHz and fp = 78.125 kHz have their geometric mean at point 42,
    # phi(f) = atan(f/fz) - atan(f/fp), phi(70.71k) - phi(10k) = 5.703719 -
    # 1.586463 = 4.117257 deg, and phi(500k) = phi(10k);
    # gain 50 uS x sqrt(1 + (10k/fz)^2)/sqrt(1 + (10k/fp)^2) = 50.19713 uS
    judge phase_doublet {shift_deg 4.117257 gain_us 50.19713} shift_deg
} {ok ok past}

test decks-6.6 {an inverted I_Z whose phase crosses 180 deg mid-sweep reads no wrap} {
    # fp = 1/(2 pi 10k 8p) = 1.989437 MHz, r = 3.9p/(50u 10k 8p) = 0.975,
    # with x = f/fp the phase is 180 deg + atan(x (r (1 + x^2) - 1)), which
    # crosses 180 deg at 318.6 kHz and is least, -0.0883 deg, at 183.9 kHz,
    # so the end gives the shift: 0.5268283 + 0.0071929 = 0.5340212 deg;
    # gain 50 uS x |1/(1 + j x) + j r x| at 10 kHz = 49.99874 uS
    judge phase_crossing {shift_deg 0.5340212 gain_us 49.99874} shift_deg
} {ok ok inside}

# A Z output that carries no current at all prints a shift of 0 and passes
# the phase limit; only the alpha row catches it. Listed as a miss.
test decks-6.7 {a dead Z output, with no current at all, fails the phase figure} {
    set values [figures_of phase_dead {shift_deg gain_us}]
    verdict phase.shift_deg [dict get $values shift_deg]
} past

# supply current, the bias currents to ib and is left out
test decks-7.1 {3.3 V over 33 kOhm reads as 100 uA, inside} {
    judge supply_plain {idd_ua 100.0} idd_ua
} {ok inside}

test decks-7.2 {3.3 V over 25.3 kOhm is past the limit} {
    # 3.3/25.3k = 130.4348 uA
    judge supply_past {idd_ua 130.4348} idd_ua
} {ok past}

test decks-7.3 {3.3 V over 25.5 kOhm is inside} {
    # 3.3/25.5k = 129.4118 uA
    judge supply_edge {idd_ua 129.4118} idd_ua
} {ok inside}

# headroom, the least of six with VDD at 3.3 V and the ports at 1.4 V
test decks-8.1 {the least headroom is picked when it comes first} {
    # 3.3 - 2.95, 0.60, 1.95 - 1.4, 1.4 - 0.70, 1.4 - 0.95, 1.90 - 1.4
    judge headroom_first {vsd_source_v 0.35 vds_sink_v 0.60 vds_m3_v 0.55 vsd_m4_v 0.70
        vds_ncasc_v 0.45 vsd_pcasc_v 0.50 min_v 0.35} min_v
} {ok ok ok ok ok ok ok inside}

test decks-8.2 {the least headroom is picked when it comes last} {
    # 3.3 - 2.65, 0.40, 1.95 - 1.4, 1.4 - 0.70, 1.4 - 0.95, 1.72 - 1.4
    judge headroom_last {vsd_source_v 0.65 vds_sink_v 0.40 vds_m3_v 0.55 vsd_m4_v 0.70
        vds_ncasc_v 0.45 vsd_pcasc_v 0.32 min_v 0.32} min_v
} {ok ok ok ok ok ok ok inside}

test decks-8.3 {the least headroom is picked in the middle} {
    # 3.3 - 2.68, 0.48, 2.06 - 1.4, 1.4 - 1.07, 1.4 - 0.89, 1.97 - 1.4
    judge headroom_middle {vsd_source_v 0.62 vds_sink_v 0.48 vds_m3_v 0.66 vsd_m4_v 0.33
        vds_ncasc_v 0.51 vsd_pcasc_v 0.57 min_v 0.33} min_v
} {ok ok ok ok ok ok ok inside}

test decks-8.4 {a least headroom of 0.29 V at M3 is past the limit} {
    # 3.3 - 2.80, 0.45, 1.69 - 1.4, 1.4 - 0.85, 1.4 - 0.80, 1.81 - 1.4
    judge headroom_past {vsd_source_v 0.50 vds_sink_v 0.45 vds_m3_v 0.29 vsd_m4_v 0.55
        vds_ncasc_v 0.60 vsd_pcasc_v 0.41 min_v 0.29} min_v
} {ok ok ok ok ok ok ok past}

test decks-8.5 {a least headroom of 0.31 V at the sink is inside} {
    # 3.3 - 2.72, 0.31, 1.92 - 1.4, 1.4 - 0.96, 1.4 - 1.02, 2.07 - 1.4
    judge headroom_edge {vsd_source_v 0.58 vds_sink_v 0.31 vds_m3_v 0.52 vsd_m4_v 0.44
        vds_ncasc_v 0.38 vsd_pcasc_v 0.67 min_v 0.31} min_v
} {ok ok ok ok ok ok ok inside}

test decks-8.6 {the least headroom is picked at the n cascode} {
    # 3.3 - 2.71, 0.47, 1.98 - 1.4, 1.4 - 0.86, 1.4 - 1.04, 1.83 - 1.4
    judge headroom_ncasc {vsd_source_v 0.59 vds_sink_v 0.47 vds_m3_v 0.58 vsd_m4_v 0.54
        vds_ncasc_v 0.36 vsd_pcasc_v 0.43 min_v 0.36} min_v
} {ok ok ok ok ok ok ok inside}

# missing and garbled vectors
test decks-9.1 {a stand-in without the node pc fails the headroom run} {
    failure_of headroom_no_pc {min_v}
} {ngspice reported 'Error: RHS "v(x1.pc) - v(z)" invalid'}

test decks-9.2 {an open Z leaves R_Z without a value and fails the run} {
    failure_of zout_open {rz_mohm}
} {ngspice reported 'Error: argument out of range for divide'}

test decks-9.3 {an X without conductance fails the R_X run} {
    failure_of rx_open {rx_low_kohm rx_high_kohm ratio}
} {ngspice exited with status 1, see run.log}

test decks-9.4 {a figure printed twice fails in the figures read} {
    catch {figures_of zout_twice {rz_mohm}} message
    without_folder [run_folder zout_twice] $message
} {run.log holds rz_mohm more than once}

cleanupTests

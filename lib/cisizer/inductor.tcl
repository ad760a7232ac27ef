# Grounded inductor

namespace eval cisizer::inductor {
    namespace path ::cisizer

    # Signal nodes of the core, each with the half whose signal crosses it,
    # the devices whose gm (and gmb at a source node) load it, and the
    # devices whose gate capacitance sits on it.
    variable nodes {
        G1 {half n load {M1A M1B} gates {M1A M1B M3A M3B} source 0}
        PD {half n load {MPXIA MPXIB} gates {MPXIA MPXIB MPXOA MPXOB} source 0}
        PC {half n load {MPXC} gates {MPXC} source 1}
        G2 {half p load {M2A M2B} gates {M2A M2B M4A M4B} source 0}
        ND {half p load {MNXIA MNXIB} gates {MNXIA MNXIB MNXOA MNXOB} source 0}
        NC {half p load {MNXC} gates {MNXC} source 1}
    }

    # MIM scale of each cap corner
    variable cap_scale {typ 1.0 wcs 1.1 bcs 0.9}

    # refusal limits
    variable limits {ratio 5.25 supply_ua 180 phase_deg {88 92} drive_kohm 12.5}

    # sizing inputs, loaded once per run
    variable inputs

    # phase band, Hz
    variable band {50e3 500e3}

    # DAC steps of the candidate table, uA
    variable candidates {0.75 1.0 1.25 1.5}

    # Block supply branches that no cell of the tool sizes yet, from the
    # plan's supply budget: IREF with the DAC's reference diodes.
    variable reference_ua 4.0
}

proc cisizer::inductor::fail {message} {
    return -code error $message
}

# Tell whether the specification holds the inductor's cells
proc cisizer::inductor::wanted {spec} {
    expr {"cccii" in [dict get $spec cells] && "bobuf" in [dict get $spec cells]}
}

# core figures

# Return the current of a signal device
proc cisizer::inductor::device_current {spec name current} {
    set mirror [expr {$current + [dict get $spec i_s_ua]}]
    switch -glob -- $name {
        M[1-4][AB] {return [expr {$current / 2.0}]}
        MPXC - MNXC {return $mirror}
        default {return [expr {$mirror / 2.0}]}
    }
}

# Find gm, gmb, gds and cgg of one device from its node voltages
proc cisizer::inductor::device {spec tables devices voltages name current} {
    set entry [dict get $devices $name]
    set type [dict get $entry type]
    set table [dict get $tables $type]
    set sign [expr {$type eq "nmos" ? 1.0 : -1.0}]
    foreach key {d g s b} {
        if {![dict exists $voltages [dict get $entry $key]]} {
            fail "device $name: net [dict get $entry $key] is no node of the core that the inductor model knows"
        }
    }
    lassign [lmap key {d g s b} {dict get $voltages [dict get $entry $key]}] drain gate source body
    set vds [operating::onto [dict get $table vdss] [expr {$sign * ($drain - $source)}]]
    set vsb [operating::onto [dict get $table vsbs] [expr {$sign * ($source - $body)}]]
    set length [dict get $entry l]
    set width [dict get $entry w]
    set vgs [gmid::vgs_at_density $table $length $vsb [expr {$current / $width}] $vds]
    set gm [expr {[gmid::lookup $table gm_id_1_v $length $vsb $vgs $vds] * $current}]
    dict create gm $gm \
        gmb [expr {$gm * [gmid::lookup $table gmb_gm $length $vsb $vgs $vds]}] \
        gds [expr {[gmid::lookup $table gds_id_1_v $length $vsb $vgs $vds] * $current}] \
        cgg [expr {[gmid::lookup $table cgg_w_ff_um $length $vsb $vgs $vds] * $width}]
}

# Map every net of the core to a voltage
proc cisizer::inductor::voltages {spec tables devices current vdd} {
    set nodes [cells::cccii::nodes $spec $tables $devices $current $vdd]
    set vcm [dict get $spec vcm_v]
    dict merge $nodes [dict create VSS 0.0 VDD $vdd Y $vcm X $vcm Z $vcm]
}

# Find R_X and the pole of each signal node at one corner and I0
proc cisizer::inductor::core {spec tables devices current vdd} {
    variable nodes
    set voltages [voltages $spec $tables $devices $current $vdd]
    set figures {}
    foreach name [lsort -unique [concat {*}[lmap {node entry} $nodes {concat [dict get $entry load] [dict get $entry gates]}]]] {
        dict set figures $name [device $spec $tables $devices $voltages $name [device_current $spec $name $current]]
    }

    # halves of R_X, as the check probes them
    set halves {n 0.0 p 0.0}
    foreach name {M3A M3B} {
        dict set halves n [expr {[dict get $halves n] + [dict get $figures $name gm] + [dict get $figures $name gmb] + [dict get $figures $name gds]}]
    }
    foreach name {M4A M4B} {
        dict set halves p [expr {[dict get $halves p] + [dict get $figures $name gm] + [dict get $figures $name gds]}]
    }
    set total [expr {[dict get $halves n] + [dict get $halves p]}]

    # poles, each half weighted by its share of the X current
    set poles {}
    set tau 0.0
    dict for {node entry} $nodes {
        set conductance 0.0
        foreach name [dict get $entry load] {
            set conductance [expr {$conductance + [dict get $figures $name gm]
                + ([dict get $entry source] ? [dict get $figures $name gmb] : 0.0)}]
        }
        set capacitance 0.0
        foreach name [dict get $entry gates] {
            set capacitance [expr {$capacitance + [dict get $figures $name cgg]}]
        }
        set omega [expr {$conductance * 1e-6 / ($capacitance * 1e-15)}]
        set share [expr {[dict get $halves [dict get $entry half]] / $total}]
        set tau [expr {$tau + $share / $omega}]
        dict set poles $node [expr {$omega / (2.0 * acos(-1)) / 1e6}]
    }
    dict create rx_kohm [expr {1000.0 / $total}] poles_mhz $poles tau_ns [expr {$tau * 1e9}] \
        shares [dict create n [expr {[dict get $halves n] / $total}] p [expr {[dict get $halves p] / $total}]]
}

# Find R_Z at one corner and I0, in MOhm
proc cisizer::inductor::output_resistance {spec dir tables devices current} {
    variable inputs
    if {![info exists inputs]} {
        set inputs [size::inputs $spec $dir]
    }
    cells::cccii::zout [dict replace $inputs tables $tables] $spec $devices $current
}

# Find the W- stage at one corner: its model, its load inside the
# inductor without the CFF branch, which the admittance carries apart, its
# -3 dB frequency into the whole load, and the gate capacitance that a
# buffer's input puts on its node
proc cisizer::inductor::buffer {spec dir tables sized branch scale vdd} {
    set inputs [dict get $sized inputs]
    dict set inputs tables $tables
    set stage [cells::bobuf::wn_model $spec $tables [dict get $sized devices] [dict get $spec buffer unit_ua] $vdd]
    set follower [cells::bobuf::stage $inputs $spec $sized wp]
    set load [buffer_load $spec]
    set own [expr {max(0.0, $load * 1e-12 - [dict get $branch c_ff] * 1e-15 * $scale)}]
    dict create model [dict get $stage model] load_f $own \
        mhz [expr {[cells::bobuf::wn_corner_frequency [dict get $stage model] [expr {$load * 1e-12}]] / 1e6}] \
        input_f [expr {0.5e-15 * ([dict get $stage cgg_ff] + [dict get $follower cgg_ff])}]
}

# Read the W- load inside the inductor
proc cisizer::inductor::buffer_load {spec} {
    set bandwidths [dict get $spec buffer bandwidths]
    if {![dict exists $bandwidths wn_inductor]} {
        fail "buffer.bandwidths has no wn_inductor entry, the W- load inside the inductor"
    }
    dict get $bandwidths wn_inductor load_pf
}

# impedance


# complex numbers as {real imaginary}

proc cisizer::inductor::plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cisizer::inductor::minus {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc cisizer::inductor::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cisizer::inductor::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {double($br * $br + $bi * $bi)}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

# Return a core's Y-to-Z transfer over 1 / R_X: each half through the
# real poles of its own nodes
proc cisizer::inductor::core_transfer {point omega} {
    set total {0.0 0.0}
    foreach half {n p} nodes {{G1 PD PC} {G2 ND NC}} {
        set transfer [list [dict get $point shares $half] 0.0]
        foreach node $nodes {
            set pole [expr {2.0 * acos(-1) * [dict get $point poles_mhz $node] * 1e6}]
            set transfer [over $transfer [list 1.0 [expr {$omega / $pole}]]]
        }
        set total [plus $total $transfer]
    }
    return $total
}

# Return the input admittance at one frequency as {real imaginary}. Core 1
# drives Z1, which carries C, R_Z1 and the CFF branch back to the input.
# W- drives Y2 through its own output impedance, and the CFF branch of
# core 2 runs from the input into that node. Core 2 returns V(Y2) / R_X2
# to the input. Each CFF branch is C_FF in series with R_FF.
proc cisizer::inductor::admittance {point frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set rx [dict get $point rx_ohm]
    set feedforward [dict get $point c_ff_f]
    set branch [over [list 0.0 [expr {$omega * $feedforward}]] \
        [list 1.0 [expr {$omega * [dict get $point r_ff_ohm] * $feedforward}]]]
    set core [times [core_transfer $point $omega] [list [expr {1.0 / $rx}] 0.0]]

    # Z1 over the input
    set z1Load [plus [list [expr {1e-6 / [dict get $point rz_mohm]}] [expr {$omega * [dict get $point c_f]}]] $branch]
    set z1 [over [plus $core $branch] $z1Load]

    # W- node over the input, from the buffer's drive and output admittance
    lassign [cells::bobuf::wn_terms [dict get $point buffer_model] $omega [dict get $point buffer_load_f]] drive outputLoad
    set gain [over $drive $outputLoad]
    set numerator [plus [times [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]] $z1] [over $branch $outputLoad]]
    set w [over $numerator [plus {1.0 0.0} [over $branch $outputLoad]]]

    # currents out of the input node
    set current [list 0.0 [expr {$omega * [dict get $point c_node_f]}]]
    set current [plus $current [times $branch [minus {1.0 0.0} $z1]]]
    set current [plus $current [times $branch [minus {1.0 0.0} $w]]]
    set current [minus $current [times $core $w]]
    return $current
}

# Return the phase of Z_in in degrees
proc cisizer::inductor::phase {point frequency} {
    lassign [admittance $point $frequency] real imaginary
    expr {-atan2($imaginary, $real) * 180.0 / acos(-1)}
}

# Find the largest stable drive in kOhm. The input node rings where its
# admittance turns from inductive to capacitive, and a drive of Rs holds
# it only while 1 / Rs exceeds the negative conductance found there.
proc cisizer::inductor::stable_drive {point} {
    set previous ""
    set least ""
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {1e5 * pow(10.0, $step / 100.0)}]
        lassign [admittance $point $frequency] real imaginary
        if {$previous ne "" && $previous < 0 && $imaginary >= 0 && $real < 0} {
            set drive [expr {-1.0 / $real / 1000.0}]
            if {$least eq "" || $drive < $least} {
                set least $drive
            }
        }
        set previous $imaginary
    }
    if {$least eq ""} {
        return 1e6
    }
    return $least
}

# Build the inductor's figures at one corner and I0
proc cisizer::inductor::point {spec dir tables devices branch buffer corner current} {
    set setting [dict get $spec corners $corner]
    set scale [scale $spec $corner]
    set core [core $spec $tables $devices $current [dict get $setting vdd_v]]
    set rx [expr {[dict get $core rx_kohm] * 1000.0}]
    set capacitance [expr {[dict get $spec inductor c_pf] * 1e-12 * $scale + [dict get $buffer input_f]}]
    set feedforward [expr {[dict get $branch c_ff] * 1e-15 * $scale}]
    set inductance [expr {($capacitance + $feedforward) * $rx * $rx}]
    set tau [expr {2.0 * [dict get $core tau_ns] + 1e3 / (2.0 * acos(-1) * [dict get $buffer mhz])}]
    set point [dict create corner $corner i0_ua $current rx_ohm $rx rz_mohm [output_resistance $spec $dir $tables $devices $current] \
        c_f $capacitance c_ff_f $feedforward r_ff_ohm [dict get $branch r_ohm] c_node_f [dict get $buffer input_f] \
        l_h $inductance tau_ns $tau core_tau_ns [dict get $core tau_ns] poles_mhz [dict get $core poles_mhz] \
        shares [dict get $core shares] buffer_mhz [dict get $buffer mhz] buffer_model [dict get $buffer model] \
        buffer_load_f [dict get $buffer load_f]]
    dict set point loss_us [expr {$feedforward / (($capacitance + $feedforward) * $rx) * 1e6}]
    dict set point first_order_kohm [expr {$inductance / ($tau * 1e-9) / 1000.0}]
    dict set point drive_kohm [stable_drive $point]
    lassign [band_phases $point] low high
    dict set point phase_low_deg $low
    dict set point phase_high_deg $high
    return $point
}

proc cisizer::inductor::band_phases {point} {
    variable band
    lmap frequency $band {phase $point $frequency}
}

# predictions

# Predict every figure at codes 0 and the top code and every lock corner
proc cisizer::inductor::predict {spec dir sized} {
    set devices [dict get $sized cccii devices]
    set branch [cells::cccii::feedforward $spec]
    set currents [cells::cccii::currents $spec]
    set top [dict get $currents top_code]
    set codes [dict create 0 [dict get $currents codes 0] $top [dict get $currents top]]
    set bufferSized [cells::bobuf::cell $spec $dir]
    set points {}
    set buffers {}
    dict for {corner tables} [size::corner_tables $spec $dir] {
        set buffer [buffer $spec $dir $tables $bufferSized $branch [scale $spec $corner] [dict get $spec corners $corner vdd_v]]
        dict set buffers $corner $buffer
        dict for {code current} $codes {
            dict set points $corner $code [point $spec $dir $tables $devices $branch $buffer $corner $current]
        }
    }
    dict create points $points codes $codes branch $branch buffers $buffers
}

# Return the MIM scale of a corner
proc cisizer::inductor::scale {spec corner} {
    variable cap_scale
    dict get $cap_scale [dict get $spec corners $corner cap]
}

# Sum the block's supply at a top I0. With the DAC sized, its supply is
# its own prediction, moved by the change of the top I0, because its legs
# run at all codes; without it, the plan's estimates stand in.
proc cisizer::inductor::supply {spec sized current} {
    variable reference_ua
    set stand [dict get $spec i_s_ua]
    set currents [dict create top $current stand $stand mirror [expr {$current + $stand}]]
    set core [dict get [cells::cccii::supply $currents] total]
    set buffer [dict get $sized bobuf predictions supply_ua total]
    set ibuf [dict get $spec buffer ibuf_ua]
    if {[dict exists $sized dac4]} {
        set designed [lindex [cells::cccii::code_currents $spec] 1]
        set dac [expr {[dict get $sized dac4 predictions supply_ua] + $current - $designed}]
        set branches [list "core, from VDD" $core "DAC as sized: legs, I_s, IBUF and its reference" $dac \
            "buffer tails and PB diode" $buffer]
    } else {
        set branches [list "core, from VDD" $core "DAC legs, all codes" $current "I_s pushed into IS" $stand \
            "IREF and the reference diodes (plan estimate)" $reference_ua "buffer tails and PB diode" $buffer \
            "buffer tail bias, IBUF" $ibuf]
    }
    set total 0.0
    foreach {name value} $branches {
        set total [expr {$total + $value}]
    }
    dict create branches $branches total $total
}

# Print the pole list
proc cisizer::inductor::print_poles {predictions} {
    puts "size: pole list of the core's signal nodes (MHz), the core's delay, the W- pole into the inductor's load and the loop delay tau"
    puts [format "size:   %-7s %4s  %6s %6s %6s %6s %6s %6s  %8s %8s %8s" corner code G1 PD PC G2 ND NC "core ns" "W- MHz" "tau ns"]
    dict for {corner codes} [dict get $predictions points] {
        dict for {code point} $codes {
            set poles [dict get $point poles_mhz]
            puts [format "size:   %-7s %4d  %6.1f %6.1f %6.1f %6.1f %6.1f %6.1f  %8.2f %8.1f %8.2f" $corner $code \
                {*}[lmap node {G1 PD PC G2 ND NC} {dict get $poles $node}] \
                [dict get $point core_tau_ns] [dict get $point buffer_mhz] [dict get $point tau_ns]]
        }
    }
}

# Print the inductor figures
proc cisizer::inductor::print_figures {predictions} {
    set branch [dict get $predictions branch]
    puts [format "size: inductor figures with C_FF %.1f fF and R_FF %.1f kOhm in each core; the CFF branch adds the loss term C_FF / (C' R_X2) and 2 C_FF at the input" \
        [dict get $branch c_ff] [expr {[dict get $branch r_ohm] / 1000.0}]]
    puts [format "size:   %-7s %4s  %8s %9s %9s %9s %9s %9s %11s %11s" corner code "R_X kOhm" "L uH" "R_Z MOhm" "loss uS" "50k deg" "500k deg" "drive kOhm" "L/tau kOhm"]
    dict for {corner codes} [dict get $predictions points] {
        dict for {code point} $codes {
            set drive [dict get $point drive_kohm]
            puts [format "size:   %-7s %4d  %8.3f %9.1f %9.1f %9.2f %9.2f %9.2f %11s %11.1f" $corner $code \
                [expr {[dict get $point rx_ohm] / 1000.0}] [expr {[dict get $point l_h] * 1e6}] [dict get $point rz_mohm] \
                [dict get $point loss_us] [dict get $point phase_low_deg] [dict get $point phase_high_deg] [drive_text $drive] \
                [dict get $point first_order_kohm]]
        }
    }
}

# Write a stable drive, or that no drive makes the node ring
proc cisizer::inductor::drive_text {drive} {
    expr {$drive >= 1e5 ? "no ring" : [format %.1f $drive]}
}

# Print the supply table
proc cisizer::inductor::print_supply {supply corner current} {
    puts [format "size: supply of one block at %s and I0 %g uA, the sum of its branch currents" $corner $current]
    foreach {name value} [dict get $supply branches] {
        puts [format "size:   %-46s %7.2f uA" $name $value]
    }
    puts [format "size:   %-46s %7.2f uA" total [dict get $supply total]]
}

# Tabulate the DAC step candidates with the design held
proc cisizer::inductor::candidates {spec dir sized predictions} {
    variable candidates
    set devices [dict get $sized cccii devices]
    set branch [dict get $predictions branch]
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    set base [dict get $dac i_base_ua]
    set rows {}
    foreach step $candidates {
        set current [expr {$base + $top * $step}]
        set row [dict create i_lsb_ua $step i0_ua $current supply_ua [dict get [supply $spec $sized $current] total]]
        set ratio ""
        set drive ""
        dict for {corner tables} [size::corner_tables $spec $dir] {
            set low [dict get $predictions points $corner 0]
            set vdd [dict get $spec corners $corner vdd_v]
            if {[catch {point $spec $dir $tables $devices $branch [dict get $predictions buffers $corner] $corner $current} high]} {
                dict set row $corner "no operating point"
                continue
            }
            dict set row $corner [list [expr {[dict get $low rx_ohm] / [dict get $high rx_ohm]}] [dict get $high drive_kohm]]
        }
        lappend rows $row
    }
    return $rows
}

proc cisizer::inductor::print_candidates {spec rows} {
    puts "size: DAC step candidates with the sized design held: R_X ratio and largest stable drive (kOhm) at the top code, block supply"
    set corners [dict keys [dict get $spec corners]]
    puts [format "size:   %6s %6s %9s  %s" "I_lsb" "I0 top" "supply uA" [join [lmap corner $corners {format "%-17s" $corner}] " "]]
    foreach row $rows {
        set cells {}
        foreach corner $corners {
            set value [dict get $row $corner]
            if {[llength $value] == 2} {
                lappend cells [format "%5.2f %7s kOhm" [lindex $value 0] [drive_text [lindex $value 1]]]
            } else {
                lappend cells [format "%-17s" $value]
            }
        }
        puts [format "size:   %6.2f %6.1f %9.1f  %s" [dict get $row i_lsb_ua] [dict get $row i0_ua] \
            [dict get $row supply_ua] [join $cells "  "]]
    }
}

# Refuse a design that misses a limit
proc cisizer::inductor::refuse {spec predictions supply} {
    variable limits
    set codes [dict get $predictions codes]
    set top [lindex [dict keys $codes] end]
    set misses {}
    dict for {corner points} [dict get $predictions points] {
        set low [dict get $points 0]
        set high [dict get $points $top]
        set ratio [expr {[dict get $low rx_ohm] / [dict get $high rx_ohm]}]
        if {$ratio < [dict get $limits ratio]} {
            lappend misses [format "R_X ratio %.3f at %s is under %g" $ratio $corner [dict get $limits ratio]]
        }
        lassign [dict get $limits phase_deg] least most
        foreach key {phase_low_deg phase_high_deg} frequency {50 500} {
            set value [dict get $low $key]
            if {$value < $least || $value > $most} {
                lappend misses [format "code-0 phase %.2f deg at %d kHz and %s is outside %g to %g deg" $value $frequency $corner $least $most]
            }
        }
        if {[dict get $high drive_kohm] < [dict get $limits drive_kohm]} {
            lappend misses [format "largest stable drive %.2f kOhm at code %d and %s is under %g kOhm" \
                [dict get $high drive_kohm] $top $corner [dict get $limits drive_kohm]]
        }
    }
    if {[dict get $supply total] > [dict get $limits supply_ua]} {
        lappend misses [format "block supply %.1f uA at the top code is over %g uA" [dict get $supply total] [dict get $limits supply_ua]]
    }
    if {[llength $misses]} {
        fail "size: the inductor misses: [join $misses {; }]; no sizes written"
    }
}

# Predict, print and judge the inductor of a sized design
proc cisizer::inductor::run {spec dir sized} {
    variable inputs
    set inputs [size::inputs $spec $dir]
    set predictions [predict $spec $dir $sized]
    print_poles $predictions
    print_figures $predictions
    set codes [dict get $predictions codes]
    set current [lindex [dict values $codes] end]
    set supplyCorner [check::highest_supply $spec]
    set supply [supply $spec $sized $current]
    print_supply $supply $supplyCorner $current
    set candidates [candidates $spec $dir $sized $predictions]
    print_candidates $spec $candidates
    refuse $spec $predictions $supply

    set steps {}
    foreach row $candidates {
        dict set steps [dict get $row i_lsb_ua] [dict remove $row i_lsb_ua]
    }
    dict merge [kept $predictions] [dict create supply_ua [dict get $supply total] candidates $steps]
}

# Keep the figures that the datasheet and the check read
proc cisizer::inductor::kept {predictions} {
    set kept {}
    dict for {corner codes} [dict get $predictions points] {
        dict for {code point} $codes {
            foreach key {rx_ohm tau_ns drive_kohm phase_low_deg phase_high_deg buffer_mhz core_tau_ns} {
                dict set kept points $corner $code $key [dict get $point $key]
            }
            dict set kept points $corner $code l_uh [inductance $point 100e3]
        }
    }
    return $kept
}

# Predict the figures of the check from a sizes file. The check computes
# them afresh, because the size step of one cell leaves no inductor
# prediction behind.
proc cisizer::inductor::check_predictions {spec dir sizesFile} {
    variable inputs
    set inputs [size::inputs $spec $dir]
    lassign [netlist::read_sizes $sizesFile cccii] ports devices
    kept [predict $spec $dir [dict create cccii [dict create devices $devices]]]
}

# Return L in uH from the input impedance at one frequency
proc cisizer::inductor::inductance {point frequency} {
    lassign [over {1.0 0.0} [admittance $point $frequency]] real imaginary
    expr {$imaginary / (2.0 * acos(-1) * $frequency) * 1e6}
}

# benches

namespace eval cisizer::inductor {
    # The inductor's decks, with C on Z1, W- of the first block into Y2,
    # and Z2 back to the input node, which rs drives from VCM.
    variable circuit {
* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
VCM vcm 0 @VCM@
IB1 vdd_src ib1 {ibias}
IB2 vdd_src ib2 {ibias}
IS1 vdd_src is1 @IS@
IS2 vdd_src is2 @IS@
IBUF1 vdd_src ibuf1 @IBUF@
IBUF2 vdd_src ibuf2 @IBUF@

* drive from VCM through rs, with a meter
VDRIVE drive 0 dc @VCM@ ac 1
RS drive sense {rs}
VSENSE sense in 0

* first block with C on Z1, second block from W- back to the input
@CORE1@
XC z1 vss cap_cmim w=@SIDE@u l=@SIDE@u
@BUFFER1@
@CORE2@
@BUFFER2@
}

    variable decks {
        phase {
            title "grounded inductor, phase of Z_in from 50 kHz to 500 kHz and L at 100 kHz"
            parameters {ibias=@ILOW@ rs=@RS@}
            control {
.control
set num_threads=1
op
let z1_off_v = v(z1) - v(vcm)
print z1_off_v
ac dec 50 50k 500k
let phase = 180 / pi * cph(v(in) / i(vsense))
let phase_low_deg = phase[0]
let phase_high_deg = phase[length(phase) - 1]
let phase_min_deg = vecmin(phase)
let phase_max_deg = vecmax(phase)
print phase_low_deg
print phase_high_deg
print phase_min_deg
print phase_max_deg
ac lin 1 100k 100k
let l_uh = imag(v(in) / i(vsense)) / (2 * pi * 100e3) * 1e6
print l_uh
.endc
.end
}
        }
        kick {
            title "grounded inductor, ring after a 1 uA kick of 100 ns into the input node"
            parameters {ibias=@IHIGH@ rs=@RS@}
            control {
* kick into the input node
IKICK vss in dc 0 pulse(0 1u 10n 1n 1n 100n 1)

.control
set num_threads=1
tran 1n 20u 0 2n
meas tran pp_early pp v(in) from=0 to=2u
meas tran pp_late pp v(in) from=18u to=20u
let ring_ratio = pp_late / pp_early

* An aborted transient measures 0 over the late window, so no ratio is
* printed unless the run reached 20 us.
let t_last = time[length(time) - 1]
if t_last ge 1.9999e-5
  print ring_ratio
else
  echo "kick: the transient stopped at $&t_last s, before 20 us"
end
.endc
.end
}
        }
    }
}

# Build an instance line from the ports of the sizes file
proc cisizer::inductor::instance {name cell ports nets supply} {
    set pins [lmap port $ports {
        expr {$port eq "VDD" ? $supply : [dict get $nets $port]}
    }]
    return "$name [join $pins] $cell"
}

# Fill in both decks
proc cisizer::inductor::decks {spec corePorts bufferPorts} {
    variable circuit
    variable decks
    lassign [cells::cccii::code_currents $spec] low high
    set side [format %g [expr {round(sqrt([dict get $spec inductor c_pf] * 1000.0 / 1.5))}]]
    set values [list \
        @VCM@ [format %g [dict get $spec vcm_v]] \
        @IS@ [bench::microamps [dict get $spec i_s_ua]] \
        @IBUF@ [bench::microamps [dict get $spec buffer ibuf_ua]] \
        @ILOW@ [bench::microamps $low] \
        @IHIGH@ [bench::microamps $high] \
        @RS@ [format %gk [dict get $spec inductor drive_kohm]] \
        @SIDE@ $side \
        @CORE1@ [instance X1 cccii $corePorts {VSS vss Y in X vcm Z z1 IB ib1 IS is1} vdd_src] \
        @BUFFER1@ [instance XB1 bobuf $bufferPorts {VSS vss IN z1 VCM vcm WP wp1 WN wn1 IBUF ibuf1} vdd_src] \
        @CORE2@ [instance X2 cccii $corePorts {VSS vss Y wn1 X vcm Z in IB ib2 IS is2} vdd_src] \
        @BUFFER2@ [instance XB2 bobuf $bufferPorts {VSS vss IN in VCM vcm WP wp2 WN wn2 IBUF ibuf2} vdd_src]]
    set texts {}
    dict for {name deck} $decks {
        set text ".param [dict get $deck parameters]\n$circuit[dict get $deck control]"
        dict set texts $name [dict create title [dict get $deck title] text [string map $values $text]]
    }
    return $texts
}

# List the benches and the figures each prints
proc cisizer::inductor::benches {} {
    variable decks
    set benches {}
    dict for {name deck} $decks {
        dict set benches $name [lmap {- figure} [regexp -all -inline -line {^print\s+(\w+)\s*$} [dict get $deck control]] {set figure}]
    }
    return $benches
}

# check

namespace eval cisizer::inductor {
    # check limits: phase in degrees, L as a fraction, ring ratio and the
    # Z1 offset in V
    variable check_limits {phase_deg 0.5 l_relative 0.15 ring_ratio 0.1 z1_off_v 0.3}
}

# List the check's runs
proc cisizer::inductor::check_runs {spec} {
    lassign [cells::cccii::code_currents $spec] low high
    set top [dict get [cells::cccii::currents $spec] top_code]
    set typical [check::typical $spec]
    set slow [cells::bobuf::sizing_corner $spec]
    set fast [check::highest_supply $spec]
    set runs {}
    dict set runs phase_0 [dict create bench phase corner $slow code 0 \
        parameters [list ibias [bench::microamps $low]] printed {z1_off_v phase_low_deg phase_high_deg l_uh}]
    dict set runs l_0 [dict create bench phase corner $typical code 0 \
        parameters [list ibias [bench::microamps $low]] printed {z1_off_v l_uh}]
    dict set runs l_$top [dict create bench phase corner $typical code $top \
        parameters [list ibias [bench::microamps $high]] printed {z1_off_v l_uh}]
    dict set runs kick_$top [dict create bench kick corner $fast code $top \
        parameters [list ibias [bench::microamps $high]] printed {ring_ratio}]
    return $runs
}

# Run the inductor on both netlists
proc cisizer::inductor::simulate {spec netlists benches jobs} {
    set kit [dict get $spec kit]
    set runs [check_runs $spec]
    set folders {}
    dict for {name run} $runs {
        set folder [file join $::cisizer::check::runs_folder inductor $name]
        set title "cisizer check: inductor_[dict get $run bench] at [dict get $run corner], code [dict get $run code]"
        set deck [check::compose [check::header $spec [dict get $run corner] $title] \
            [check::read_deck $benches inductor [dict get $run bench]] [dict get $run parameters]]
        ngspice::prepare $folder $kit $deck
        set channel [open [file join $folder cells.spice] w]
        foreach cell {cccii bobuf} {
            set source [open [dict get $netlists $cell]]
            puts $channel [::read $source]
            close $source
        }
        close $channel
        lappend folders $folder
    }
    set total [llength $folders]
    ngspice::run_all $folders [expr {min($jobs, $total)}] $kit [list apply {{total folder done} {
        puts "check: inductor $done/$total [file tail $folder]"
        flush stdout
    }} $total]
    set results {}
    dict for {name run} $runs {
        dict set results $name [dict merge $run [check::figures [file join $::cisizer::check::runs_folder inductor $name] [dict get $run printed]]]
    }
    return $results
}

# Judge the runs against the predictions, one line a row
proc cisizer::inductor::compare {predictions results} {
    variable check_limits
    set rows {}
    dict for {name run} $results {
        foreach figure [dict get $run printed] {
            if {![dict exists $run $figure]} {
                fail "inductor run $name printed no $figure"
            }
        }
        set corner [dict get $run corner]
        set code [dict get $run code]
        set predicted [dict get $predictions points $corner $code]
        set where "$corner, code $code"
        if {[dict exists $run z1_off_v]} {
            set value [dict get $run z1_off_v]
            lappend rows [list "Z1 - VCM" $where "" $value "" "within [dict get $check_limits z1_off_v] V" \
                [expr {abs($value) <= [dict get $check_limits z1_off_v]}]]
        }
        if {[dict exists $run phase_high_deg]} {
            foreach key {phase_low_deg phase_high_deg} label {"phase 50 kHz" "phase 500 kHz"} {
                set error [expr {[dict get $predicted $key] - [dict get $run $key]}]
                lappend rows [list $label $where [dict get $predicted $key] [dict get $run $key] \
                    [format "%+.2f deg" $error] "[dict get $check_limits phase_deg] deg" \
                    [expr {abs($error) <= [dict get $check_limits phase_deg]}]]
            }
        }
        if {[dict exists $run l_uh] && ![dict exists $run phase_high_deg]} {
            set error [check::relative_error [dict get $predicted l_uh] [dict get $run l_uh]]
            lappend rows [list "L 100 kHz" $where [dict get $predicted l_uh] [dict get $run l_uh] \
                "[check::percent $error] %" "[expr {100 * [dict get $check_limits l_relative]}] %" \
                [expr {abs($error) <= [dict get $check_limits l_relative]}]]
        }
        if {[dict exists $run ring_ratio]} {
            set value [dict get $run ring_ratio]
            lappend rows [list "kick ring" "$where, drive predicted stable to [format %.1f [dict get $predicted drive_kohm]] kOhm" \
                "" $value "" "at most [dict get $check_limits ring_ratio]" [expr {$value <= [dict get $check_limits ring_ratio]}]]
        }
    }
    return $rows
}

proc cisizer::inductor::row_line {row} {
    lassign $row label where predicted simulated error limit ok
    set predictedText [expr {$predicted eq "" ? "" : "predicted [format %.4g $predicted]  "}]
    set errorText [expr {$error eq "" ? "" : "error $error  "}]
    format "check: inductor %s at %s: %ssimulated %.4g  %slimit %s  %s" $label $where $predictedText \
        $simulated $errorText $limit [expr {$ok ? "ok" : "MISS"}]
}

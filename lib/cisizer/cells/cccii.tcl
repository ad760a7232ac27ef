# CCCII+ core cell

namespace eval cisizer::cells::cccii {
    namespace path ::cisizer

    variable ports {VDD VSS Y X Z IB IS}

    # The overdrives above the table's V_T are taken from the design note's
    # sizes, which keep the mirrors and reference legs in strong inversion.
    variable roles {
        mirror_p  {type pmos l 1.5 ng 4 current mirror overdrive 0.40}
        mirror_n  {type nmos l 4   ng 4 current mirror overdrive 0.43}
        cascode_p {type pmos l 1   ng 8 current mirror overdrive 0.22}
        cascode_n {type nmos l 1   ng 8 current mirror overdrive 0.20}
        bias_n    {type nmos l 2   ng 8 current top    overdrive 0.25}
        bias_p    {type pmos l 0.5 ng 8 current top    overdrive 0.15}
        stand_n   {type nmos l 8   ng 4 current stand  overdrive 0.49}
        stand_p   {type pmos l 4   ng 2 current stand  overdrive 0.39}
    }

    # quad L and fingers
    variable quad {n {l 1 ng 1} p {l 0.5 ng 2}}

    # feedforward branch: MIM density, rppd width and longest segment
    variable feedforward {density_ff_um2 1.5 resistor_w 0.5 segment_um 25}

    # V_DS margin over V_DS,sat
    variable margin_v 0.05

    # headroom row floor and devices
    variable headroom_v 0.3
    variable headroom_devices {MPS MNS M3 M4 MNXC MPXC}

    # The narrowest legs of every role run at an eighth of its width (the
    # cascode bias stacks and the I_s copies), so that fraction sets the
    # lowest current it can carry.
    variable narrowest_leg 8

    # decks with their placeholders
    variable decks {
        rx {
            supply vdd_src
            title "cccii X resistance at the lowest and highest bias"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* Y and Z at VCM, X driven by a small current
VY y 0 @VCM@
VZ z 0 @VCM@
IX 0 x dc 0 ac 1
@CORE@

.control
set num_threads=1
ac lin 1 10k 10k
let rx_low = real(v(x))
alterparam ibias=@IHIGH@
reset
ac lin 1 10k 10k
let rx_high = real(v(x))
let rx_low_kohm = ac1.rx_low/1000
let rx_high_kohm = rx_high/1000
let ratio = ac1.rx_low/rx_high
print rx_low_kohm
print rx_high_kohm
print ratio
.endc
.end
}
        }
        offset {
            supply vdd
            title "cccii offset and Z current with X unloaded"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* Y and Z at VCM, X open
VY y 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
op
let vos_mv = (v(x) - v(y))*1000
let zdc_ratio = i(vz)/@IB0[dc]
print vos_mv
print zdc_ratio
.endc
.end
}
        }
        alpha {
            supply vdd_src
            title "cccii current gain from X to Z"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* Y and Z at VCM, X driven by a current
VY y 0 @VCM@
VZ z 0 @VCM@
IX 0 x dc 0 ac 1
@CORE@

.control
set num_threads=1
ac lin 1 100k 100k
* I_X is 1 A into X, and a CCCII+ pulls I_Z into Z, out of VZ
let alpha = -real(i(vz))
print alpha
.endc
.end
}
        }
        zout {
            supply vdd_src
            title "cccii output resistance at Z"
            text {.param ibias=@IHIGH@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* X and Y at VCM, Z driven by a small voltage
VY y 0 @VCM@
VX x 0 @VCM@
VZ z 0 dc @VCM@ ac 1
@CORE@

.control
set num_threads=1
ac lin 1 10 10
let rz_mohm = -1e-6/real(i(vz))
print rz_mohm
.endc
.end
}
        }
        phase {
            supply vdd_src
            title "cccii phase of I_Z over V_Y"
            text {.param ibias=@ILOW@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* X and Z at VCM, Y driven
VY y 0 dc @VCM@ ac 1
VX x 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
ac dec 50 10k 500k
let phase = 180/pi*cph(i(vz))
let shift_deg = vecmax(abs(phase - phase[0]))
let gain_us = mag(i(vz)[0])*1e6
print shift_deg
print gain_us
.endc
.end
}
        }
        supply {
            supply vdd
            title "cccii supply current"
            text {.param ibias=@IHIGH@

* supply and bias, the bias sources fed ahead of the meter
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* ports at VCM
VY y 0 @VCM@
VX x 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
op
let idd_ua = i(vidd)*1e6
print idd_ua
.endc
.end
}
        }
        headroom {
            supply vdd_src
            title "cccii drain-source room of the devices that run short of it"
            text {.param ibias=@IHIGH@

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ib {ibias}
IS0 vdd_src is @IS@

* ports at VCM
VY y 0 @VCM@
VX x 0 @VCM@
VZ z 0 @VCM@
@CORE@

.control
set num_threads=1
op
let vsd_source_v = v(vdd_src) - v(x1.g1)
let vds_sink_v = v(x1.g2)
let vds_m3_v = v(x1.pd) - v(x)
let vsd_m4_v = v(x) - v(x1.nd)
let vds_ncasc_v = v(z) - v(x1.nc)
let vsd_pcasc_v = v(x1.pc) - v(z)
let min_v = vecmin(vsd_source_v)
if vds_sink_v < min_v
  let min_v = vds_sink_v
end
if vds_m3_v < min_v
  let min_v = vds_m3_v
end
if vsd_m4_v < min_v
  let min_v = vsd_m4_v
end
if vds_ncasc_v < min_v
  let min_v = vds_ncasc_v
end
if vsd_pcasc_v < min_v
  let min_v = vsd_pcasc_v
end
print vsd_source_v
print vds_sink_v
print vds_m3_v
print vsd_m4_v
print vds_ncasc_v
print vsd_pcasc_v
print min_v
.endc
.end
}
        }
    }

    # bench net of each port
    variable nets {VSS vss Y y X x Z z IB ib IS is}

    # relative error limits of the check, with the printed names
    variable limits {
        rx_kohm   {label "R_X"    limit 0.10}
        n_half_us {label "n half" limit 0.15}
        p_half_us {label "p half" limit 0.15}
        alpha     {label "alpha"  limit 0.02}
        rz_mohm   {label "R_Z"    limit 0.30}
        supply_ua {label "supply" limit 0.10}
    }

    # quad devices of each half
    variable halves {n_half_us {M3A M3B} p_half_us {M4A M4B}}

    # per-code benches and their figures
    variable code_benches {
        rx    {rx_low_kohm rx_kohm n_half_us n_half_us p_half_us p_half_us}
        alpha {alpha alpha}
        zout  {rz_mohm rz_mohm}
    }

    # shown budget rows and units
    variable shown {rx_ratio "" offset mV alpha "" zout MOhm phase deg supply uA zdc "" headroom V}

    # rows with no prediction
    variable unpredicted {
        offset "input offset, V(X) - V(Y) (mV)"
        phase "phase shift of I_Z / V_Y, 10 kHz to 500 kHz (deg)"
        zdc "DC current out of Z over I0, X unloaded"
        headroom "headroom, least V_DS of the Y-branch source and sink, M3, M4 and the Z cascodes (V)"
    }
}

proc cisizer::cells::cccii::title {} {
    return "CCCII+ core"
}

proc cisizer::cells::cccii::ports {} {
    variable ports
    return $ports
}

proc cisizer::cells::cccii::fail {message} {
    return -code error $message
}

# List the bias currents
proc cisizer::cells::cccii::currents {spec} {
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    set base [dict get $dac i_base_ua]
    set step [dict get $dac i_lsb_ua]
    set stand [dict get $spec i_s_ua]
    set codes {}
    foreach code [list 0 [expr {($top + 1) / 2}] $top] {
        dict set codes $code [expr {$base + $code * $step}]
    }
    set high [expr {$base + $top * $step}]
    dict create codes $codes top $high stand $stand mirror [expr {$high + $stand}] top_code $top
}

# Read a tt process figure
proc cisizer::cells::cccii::process_value {inputs spec type key} {
    set device [dict get $spec devices $type]
    set entry [dict get $inputs process devices $device tt]
    dict get $entry $key
}

# Size one role
proc cisizer::cells::cccii::role {inputs spec name currents} {
    variable roles
    set role [dict get $roles $name]
    set type [dict get $role type]
    set length [dict get $role l]
    set current [dict get $currents [dict get {mirror mirror top top stand stand} [dict get $role current]]]
    set overdrive [dict get $role overdrive]
    set ucox [process_value $inputs $spec $type ucox_ua_v2]
    set square [size::square_law_width $ucox $length $current $overdrive]
    set table [dict get $inputs tables $type]
    set corrected [size::table_width $table $length 0 $current $overdrive]
    dict create type $type l $length ng [dict get $role ng] square $square w $corrected
}

# Find the square-law R_X
proc cisizer::cells::cccii::rx_square_law {kn_ua_v2 kp_ua_v2 eta current_ua} {
    set gm_n [expr {sqrt(2.0 * $kn_ua_v2 * $current_ua) * (1.0 + $eta)}]
    set gm_p [expr {sqrt(2.0 * $kp_ua_v2 * $current_ua)}]
    expr {1000.0 / ($gm_n + $gm_p)}
}

# Solve the square-law K of both halves for an R_X, with K_n equal to K_p.
proc cisizer::cells::cccii::k_for_rx {rx_kohm eta current_ua} {
    expr {1.0 / (2.0 * $current_ua * pow($rx_kohm / 1000.0 * (2.0 + $eta), 2))}
}

# Look up the table gm
proc cisizer::cells::cccii::table_gm {table length vsb width current_ua} {
    set density [expr {$current_ua / $width}]
    set vgs [gmid::vgs_at_density $table $length $vsb $density]
    set gm_id [gmid::lookup $table gm_id_1_v $length $vsb $vgs]
    set gmb_gm [gmid::lookup $table gmb_gm $length $vsb $vgs]
    dict create gm [expr {$gm_id * $current_ua}] gmb_gm $gmb_gm vgs $vgs
}

# Size the quad
proc cisizer::cells::cccii::quad {inputs spec currents} {
    variable quad
    set target [dict get $spec rx_high_code_kohm]
    set current [dict get $currents top]
    set vsb [dict get $spec vcm_v]
    set ucox_n [process_value $inputs $spec nmos ucox_ua_v2]
    set ucox_p [process_value $inputs $spec pmos ucox_ua_v2]
    set eta [dict get [process_value $inputs $spec nmos gmb_gm] 1.4]
    set length_n [dict get $quad n l]
    set length_p [dict get $quad p l]

    # square law
    set k_square [k_for_rx $target $eta $current]
    set square_n [expr {$k_square * $length_n / $ucox_n}]
    set square_p [expr {$k_square * $length_p / $ucox_p}]

    # Scale K until the table's gm gives the R_X wanted. The halves keep
    # equal K, so the width ratio stays that of the square law.
    set width_n $square_n
    set width_p $square_p
    for {set pass 0} {$pass < 20} {incr pass} {
        set half_n [table_gm [dict get $inputs tables nmos] $length_n $vsb $width_n $current]
        set half_p [table_gm [dict get $inputs tables pmos] $length_p 0 $width_p $current]
        set rx [expr {1000.0 / ([dict get $half_n gm] * (1.0 + [dict get $half_n gmb_gm]) + [dict get $half_p gm])}]
        set scale [expr {pow($rx / $target, 2)}]
        if {abs($scale - 1.0) < 1e-4} {
            break
        }
        set width_n [expr {$width_n * $scale}]
        set width_p [expr {$width_p * $scale}]
    }
    if {abs($scale - 1.0) >= 1e-3} {
        fail "quad: R_X did not settle on $target kOhm after $pass passes"
    }
    dict create k_square $k_square square_n $square_n square_p $square_p width_n $width_n width_p $width_p \
        length_n $length_n length_p $length_p eta $eta rx_kohm $rx
}

# Size every device
# Size the feedforward branch. The MIM side is rounded to 0.1 um, and R_FF
# is split into equal rppd segments of at most segment_um, so that it folds
# beside the capacitor.
proc cisizer::cells::cccii::feedforward {spec} {
    variable feedforward
    set kit [dict get $spec kit]
    set side [expr {round(sqrt([dict get $spec feedforward c_ff] / [dict get $feedforward density_ff_um2]) * 10) / 10.0}]
    set width [dict get $feedforward resistor_w]
    set ohms [expr {[dict get $spec feedforward r_kohm] * 1000.0}]
    set total [kit::rppd_length $kit $ohms $width]
    set count [expr {max(1, int(ceil($total / [dict get $feedforward segment_um] - 1e-9)))}]
    set length [kit::rppd_length $kit [expr {$ohms / $count}] $width]
    set length [expr {round($length * 100) / 100.0}]
    dict create side $side w $width l $length count $count \
        c_ff [expr {[dict get $feedforward density_ff_um2] * $side * $side}] \
        r_ohm [expr {$count * [kit::rppd_ohms $kit $width $length]}]
}

proc cisizer::cells::cccii::core {spec dir} {
    variable quad
    set inputs [size::inputs $spec $dir]
    set currents [currents $spec]

    # quad halves
    set quadSizes [quad $inputs $spec $currents]
    set quadFingersN [dict get $quad n ng]
    set quadFingersP [dict get $quad p ng]
    set quadWidthN [size::snap_width [expr {[dict get $quadSizes width_n] / 2.0}] $quadFingersN]
    set quadWidthP [size::snap_width [expr {[dict get $quadSizes width_p] / 2.0}] $quadFingersP]
    set quadLengthN [dict get $quadSizes length_n]
    set quadLengthP [dict get $quadSizes length_p]

    # role sizes
    set roles {}
    foreach name {mirror_p mirror_n cascode_p cascode_n bias_n bias_p stand_n stand_p} {
        dict set roles $name [role $inputs $spec $name $currents]
    }
    foreach name [dict keys $roles] {
        set entry [dict get $roles $name]
        dict set roles $name w [size::snap_width [dict get $entry w] [dict get $entry ng]]
    }
    foreach name [dict keys $roles] {
        foreach key {w l ng} {
            set $name.$key [dict get $roles $name $key]
        }
    }
    set mirrorWidthP [size::snap_width [expr {${mirror_p.w} / 2.0}] ${mirror_p.ng}]
    set mirrorWidthN [size::snap_width [expr {${mirror_n.w} / 2.0}] ${mirror_n.ng}]

    set devices {}
    foreach {name nets} {M1A {G1 G1 Y VSS} M1B {G1 G1 Y VSS} M3A {PD G1 X VSS} M3B {PD G1 X VSS}} {
        dict set devices $name [size::device nmos {*}$nets $quadWidthN $quadLengthN $quadFingersN quadn]
    }
    foreach {name nets} {M2A {G2 G2 Y Y} M2B {G2 G2 Y Y} M4A {ND G2 X X} M4B {ND G2 X X}} {
        dict set devices $name [size::device pmos {*}$nets $quadWidthP $quadLengthP $quadFingersP quadp]
    }

    # X-branch mirrors and Z cascodes
    foreach {name nets} {MPXIA {PD PD VDD VDD} MPXIB {PD PD VDD VDD} MPXOA {PC PD VDD VDD} MPXOB {PC PD VDD VDD}} {
        dict set devices $name [size::device pmos {*}$nets $mirrorWidthP ${mirror_p.l} ${mirror_p.ng} mirrorp]
    }
    dict set devices MPXC [size::device pmos Z VBP PC VDD ${cascode_p.w} ${cascode_p.l} ${cascode_p.ng} cascp]
    foreach {name nets} {MNXIA {ND ND VSS VSS} MNXIB {ND ND VSS VSS} MNXOA {NC ND VSS VSS} MNXOB {NC ND VSS VSS}} {
        dict set devices $name [size::device nmos {*}$nets $mirrorWidthN ${mirror_n.l} ${mirror_n.ng} mirrorn]
    }
    dict set devices MNXC [size::device nmos Z VBN NC VSS ${cascode_n.w} ${cascode_n.l} ${cascode_n.ng} cascn]

    # I0 reference, Y-branch source and sink
    foreach {name nets} {MNB {IBG IBG VSS VSS} MNS {G2 IBG VSS VSS} MNP {NP IBG VSS VSS}} {
        dict set devices $name [size::device nmos {*}$nets ${bias_n.w} ${bias_n.l} ${bias_n.ng} biasn]
    }
    dict set devices MNBC [size::device nmos IB IB IBG VSS ${cascode_n.w} ${cascode_n.l} ${cascode_n.ng} cascn]
    dict set devices MNPC [size::device nmos PB IB NP VSS ${cascode_n.w} ${cascode_n.l} ${cascode_n.ng} cascn]
    dict set devices MNCB [size::device nmos VBP IBG VSS VSS [size::finger_width ${bias_n.w} ${bias_n.ng}] ${bias_n.l} 1 biasn]
    foreach {name nets} {MPB {PB PB VDD VDD} MPS {G1 PB VDD VDD}} {
        dict set devices $name [size::device pmos {*}$nets ${bias_p.w} ${bias_p.l} ${bias_p.ng} biasp]
    }
    dict set devices MPCB [size::device pmos VBN PB VDD VDD [size::finger_width ${bias_p.w} ${bias_p.ng}] ${bias_p.l} 1 biasp]

    # cascoded standing current legs
    set stand_n_half [size::half_width ${stand_n.w}]
    foreach {name nets} {MNIR {ISG ISG VSS VSS} MNIS {NS ISG VSS VSS}} {
        dict set devices $name [size::device nmos {*}$nets ${stand_n.w} ${stand_n.l} ${stand_n.ng} standn]
    }
    dict set devices MNIP [size::device nmos NI ISG VSS VSS $stand_n_half ${stand_n.l} [expr {${stand_n.ng} / 2}] standn]
    dict set devices MNCI [size::device nmos VBP ISG VSS VSS [size::snap_width [expr {${stand_n.w} / 8.0}] 1] ${stand_n.l} 1 standn]
    set cascode_n_half [size::half_width ${cascode_n.w}]
    set cascode_n_quarter [size::half_width $cascode_n_half]
    dict set devices MNIRC [size::device nmos IS IS ISG VSS $cascode_n_half ${cascode_n.l} [expr {${cascode_n.ng} / 2}] cascn]
    dict set devices MNISC [size::device nmos PD IS NS VSS $cascode_n_half ${cascode_n.l} [expr {${cascode_n.ng} / 2}] cascn]
    dict set devices MNIPC [size::device nmos PI IS NI VSS $cascode_n_quarter ${cascode_n.l} [expr {${cascode_n.ng} / 4}] cascn]
    set stand_p_finger [size::finger_width ${stand_p.w} ${stand_p.ng}]
    dict set devices MPIR [size::device pmos PI PI VDD VDD $stand_p_finger ${stand_p.l} 1 standp]
    dict set devices MPIS [size::device pmos PS PI VDD VDD ${stand_p.w} ${stand_p.l} ${stand_p.ng} standp]
    dict set devices MPCI [size::device pmos VBN PI VDD VDD [size::snap_width [expr {$stand_p_finger / 4.0}] 1] ${stand_p.l} 1 standp]
    dict set devices MPISC [size::device pmos ND VBP PS VDD [size::half_width ${cascode_p.w}] ${cascode_p.l} [expr {${cascode_p.ng} / 2}] cascp]

    # eighth-current cascode bias stacks
    dict set devices MPC1 [size::device pmos PB1 PB1 VDD VDD [size::finger_width $mirrorWidthP ${mirror_p.ng}] ${mirror_p.l} 1 cascp]
    dict set devices MPC2 [size::device pmos VBP VBP PB1 VDD [size::finger_width ${cascode_p.w} ${cascode_p.ng}] ${cascode_p.l} 1 cascp]
    dict set devices MNC1 [size::device nmos NB1 NB1 VSS VSS [size::finger_width $mirrorWidthN ${mirror_n.ng}] ${mirror_n.l} 1 mirrorn]
    dict set devices MNC2 [size::device nmos VBN VBN NB1 VSS [size::finger_width ${cascode_n.w} ${cascode_n.ng}] ${cascode_n.l} 1 cascn]

    # feedforward capacitor and its series rppd segments
    set branch [feedforward $spec]
    set side [dict get $branch side]
    dict set devices CFF [list type cmim plus Z minus FF0 w $side l $side group feedforward]
    set count [dict get $branch count]
    for {set k 1} {$k <= $count} {incr k} {
        set far [expr {$k == $count ? "Y" : "FF$k"}]
        dict set devices RFF$k [list type rppd plus FF[expr {$k - 1}] minus $far bulk VSS \
            w [dict get $branch w] l [dict get $branch l] group feedforward]
    }

    dict create devices $devices quad $quadSizes roles $roles currents $currents inputs $inputs branch $branch
}

# Sum the supply branches
proc cisizer::cells::cccii::supply {currents} {
    set top [dict get $currents top]
    set stand [dict get $currents stand]
    set mirror [dict get $currents mirror]
    set branches [list \
        "leg from MNP into the PB diode" $top \
        "Y branch, MPS through M1 and M2 to MNS" $top \
        "X branch, mirror input and MPIS" [expr {$top + 2.0 * $stand}] \
        "Z, PMOS mirror output" $mirror \
        "PI diode" [expr {$stand / 2.0}] \
        "VBP stack" [expr {$mirror / 8.0}] \
        "VBN stack" [expr {$mirror / 8.0}]]
    set total 0.0
    foreach {name value} $branches {
        set total [expr {$total + $value}]
    }
    dict create branches $branches total $total top $top
}

proc cisizer::cells::cccii::print_supply {supply} {
    puts "size: supply of the core at the top code, the sum of its branch currents at any corner"
    foreach {name value} [dict get $supply branches] {
        puts [format "size:   %-40s %7.2f uA" $name $value]
    }
    puts [format "size:   %-40s %7.2f uA" total [dict get $supply total]]
}

# Check V_DS at every corner
proc cisizer::cells::cccii::operating_check {spec dir devices currents} {
    variable margin_v
    variable headroom_v
    variable headroom_devices
    set codes [dict create 0 [dict get $currents codes 0] \
        [dict get $currents top_code] [dict get $currents top]]
    set rows [operating::sweep $spec [size::corner_tables $spec $dir] $devices $codes \
        [namespace which margins]]
    puts "size: the three tightest devices over every corner at codes 0 and [dict get $currents top_code]"
    foreach row [operating::tightest $rows 3] {
        puts "size:   [operating::row_line $row]"
    }
    set miss [operating::first_miss $rows]
    if {[llength $miss]} {
        fail [format "size: %s at %s, code %d: V_DS %.3f V is under the %.3f V it needs (V_DS,sat %.3f V plus %.0f mV%s); no sizes written" \
            [dict get $miss device] [dict get $miss corner] [dict get $miss code] [dict get $miss vds] \
            [dict get $miss need] [dict get $miss vdsat] [expr {1000 * $margin_v}] \
            [expr {[dict get $miss device] in $headroom_devices ? ", or the headroom row's [format %.1f $headroom_v] V" : ""}]]
    }
    return $rows
}

# Size the core and predict its figures
proc cisizer::cells::cccii::size {spec dir} {
    set sized [core $spec $dir]
    set devices [dict get $sized devices]
    set currents [dict get $sized currents]

    set quadSizes [dict get $sized quad]
    puts [format "size: quad K %.1f uA/V2 in square law, W/L %.3f (n) and %.3f (p) before the table correction" \
        [dict get $quadSizes k_square] [expr {[dict get $quadSizes square_n] / [dict get $quadSizes length_n]}] [expr {[dict get $quadSizes square_p] / [dict get $quadSizes length_p]}]]
    puts [format "size: quad W %.3f um (n, L %g) and %.3f um (p, L %g) for R_X %.3f kOhm at %g uA" \
        [dict get $quadSizes width_n] [dict get $quadSizes length_n] [dict get $quadSizes width_p] [dict get $quadSizes length_p] [dict get $quadSizes rx_kohm] [dict get $currents top]]
    dict for {name role} [dict get $sized roles] {
        puts [format "size: %-9s W %7.3f um in square law, %7.3f um from the table, L %g um" \
            $name [dict get $role square] [dict get $role w] [dict get $role l]]
    }

    set branch [dict get $sized branch]
    puts [format "size: feedforward C_FF %.1f fF (MIM %.1f um square), R_FF %.2f kOhm in %d rppd segments of %.2f/%.2f um" \
        [dict get $branch c_ff] [dict get $branch side] [expr {[dict get $branch r_ohm] / 1000.0}] \
        [dict get $branch count] [dict get $branch w] [dict get $branch l]]

    set supply [supply $currents]
    print_supply $supply

    set predictions [predict $spec [dict get $sized inputs] $devices $currents]
    operating_check $spec $dir $devices $currents
    dict for {code figures} [dict get $predictions codes] {
        puts [format "size: code %2d I0 %5.2f uA: R_X %.3f kOhm, n half %.2f uS, p half %.2f uS, R_Z %.1f MOhm" $code \
            [dict get $figures i0_ua] [dict get $figures rx_kohm] [dict get $figures n_half_us] \
            [dict get $figures p_half_us] [dict get $figures rz_mohm]]
    }
    dict set predictions supply_ua [dict create i0_ua [dict get $supply top] total [dict get $supply total] \
        branches [dict get $supply branches]]
    dict create devices $devices predictions $predictions
}

# predictions

# Read µCox of a type
proc cisizer::cells::cccii::mobility {inputs spec type} {
    set device [dict get $spec devices $type]
    dict get $inputs process devices $device tt ucox_ua_v2
}

# Return the drawn W/L
proc cisizer::cells::cccii::aspect {devices names} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [dict get $devices $name w]}]
    }
    set length [dict get $devices [lindex $names 0] l]
    list $width $length [expr {$width / $length}]
}

# Solve the diode V_GS
proc cisizer::cells::cccii::diode_vgs {table devices names current_ua} {
    lassign [aspect $devices $names] width length
    set density [expr {$current_ua / $width}]
    set vgs [gmid::vgs_at_density $table $length 0 $density]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [gmid::vgs_at_density $table $length 0 $density $vgs]
    }
    return $vgs
}

# Bias the quad's output pair and the Z output devices at one I0. Each
# mirror output and each cascode source is placed at the drain voltage of
# its mirror input, because the cascode bias stacks copy the mirror inputs
# at one eighth.
proc cisizer::cells::cccii::bias {inputs spec devices current_ua} {
    set vdd [dict get $spec vdd_v]
    set vcm [dict get $spec vcm_v]
    set mirror [expr {$current_ua + [dict get $spec i_s_ua]}]
    set pmos [dict get $inputs tables pmos]
    set nmos [dict get $inputs tables nmos]
    set source_p [diode_vgs $pmos $devices {MPXIA MPXIB} $mirror]
    set gate_n [diode_vgs $nmos $devices {MNXIA MNXIB} $mirror]
    dict create mirror_ua $mirror source_p $source_p gate_n $gate_n \
        M3 [dict create vds [expr {$vdd - $source_p - $vcm}] vsb $vcm] \
        M4 [dict create vds [expr {$vcm - $gate_n}] vsb 0] \
        MPXO [dict create vds $source_p vsb 0] \
        MPXC [dict create vds [expr {$vdd - $source_p - $vcm}] vsb $source_p] \
        MNXO [dict create vds $gate_n vsb 0] \
        MNXC [dict create vds [expr {$vcm - $gate_n}] vsb $gate_n]
}

# Find small-signal figures
proc cisizer::cells::cccii::device_figures {table devices names current_ua where} {
    lassign [aspect $devices $names] width length
    set vsb [dict get $where vsb]
    set vds [dict get $where vds]
    set vgs [gmid::vgs_at_density $table $length $vsb [expr {$current_ua / $width}] $vds]
    set figures [dict create vgs $vgs]
    foreach {key column} {gm gm_id_1_v gds gds_id_1_v} {
        dict set figures $key [expr {[gmid::lookup $table $column $length $vsb $vgs $vds] * $current_ua}]
    }
    dict set figures gmb [expr {[dict get $figures gm] * [gmid::lookup $table gmb_gm $length $vsb $vgs $vds]}]
    return $figures
}

# Divide the table gm by the square-law gm of the table's own fit. The
# fitted µCox is read here, never the K of the prediction.
proc cisizer::cells::cccii::correction {inputs spec type devices names current_ua where} {
    lassign [aspect $devices $names] width length
    set fitted [mobility $inputs $spec $type]
    set figures [device_figures [dict get $inputs tables $type] $devices $names $current_ua $where]
    set square [expr {sqrt(2.0 * $fitted * $width / $length * $current_ua)}]
    dict create factor [expr {[dict get $figures gm] / $square}] \
        gmb_gm [expr {[dict get $figures gmb] / [dict get $figures gm]}]
}

# Predict R_X at one I0
proc cisizer::cells::cccii::rx {inputs spec devices current_ua} {
    set bias [bias $inputs $spec $devices $current_ua]
    lassign [aspect $devices {M3A M3B}] width_n length_n aspect_n
    lassign [aspect $devices {M4A M4B}] width_p length_p aspect_p

    # square law, drawn sizes
    set kn [expr {[mobility $inputs $spec nmos] * $aspect_n}]
    set kp [expr {[mobility $inputs $spec pmos] * $aspect_p}]
    set square_n [expr {sqrt(2.0 * $kn * $current_ua)}]
    set square_p [expr {sqrt(2.0 * $kp * $current_ua)}]

    # table corrections per half
    set correction_n [correction $inputs $spec nmos $devices {M3A M3B} $current_ua [dict get $bias M3]]
    set correction_p [correction $inputs $spec pmos $devices {M4A M4B} $current_ua [dict get $bias M4]]
    set n_half [expr {$square_n * [dict get $correction_n factor] * (1.0 + [dict get $correction_n gmb_gm])}]
    set p_half [expr {$square_p * [dict get $correction_p factor]}]

    dict create i0_ua $current_ua n_half_us $n_half p_half_us $p_half \
        rx_kohm [expr {1000.0 / ($n_half + $p_half)}] \
        kn_ua_v2 $kn kp_ua_v2 $kp factor_n [dict get $correction_n factor] factor_p [dict get $correction_p factor] \
        eta [dict get $correction_n gmb_gm]
}

# Predict R_Z in MOhm
proc cisizer::cells::cccii::zout {inputs spec devices current_ua} {
    set bias [bias $inputs $spec $devices $current_ua]
    set mirror [dict get $bias mirror_ua]
    set sides {}
    foreach {type output cascode} {pmos {MPXOA MPXOB} MPXC nmos {MNXOA MNXOB} MNXC} {
        set table [dict get $inputs tables $type]
        set key [string range [lindex $output 0] 0 end-1]
        set lower [device_figures $table $devices $output $mirror [dict get $bias $key]]
        set upper [device_figures $table $devices [list $cascode] $mirror [dict get $bias $cascode]]
        set lower_r [expr {1.0 / [dict get $lower gds]}]
        set upper_r [expr {1.0 / [dict get $upper gds]}]
        lappend sides [expr {$upper_r + $lower_r
            + ([dict get $upper gm] + [dict get $upper gmb]) * $upper_r * $lower_r}]
    }
    lassign $sides high low
    expr {$high * $low / ($high + $low)}
}

# Predict every figure
proc cisizer::cells::cccii::predict {spec inputs devices currents} {
    set codes {}
    dict for {code current} [dict get $currents codes] {
        set figures [rx $inputs $spec $devices $current]
        dict set figures rz_mohm [zout $inputs $spec $devices $current]
        dict set codes $code [dict filter $figures key i0_ua n_half_us p_half_us rx_kohm rz_mohm]
    }
    dict create codes $codes alpha 1.0
}

# operating point

# Solve the core node voltages
proc cisizer::cells::cccii::nodes {spec tables devices current vdd} {
    set vcm [dict get $spec vcm_v]
    set stand [dict get $spec i_s_ua]
    set mirror [expr {$current + $stand}]
    set nmos [dict get $tables nmos]
    set pmos [dict get $tables pmos]

    # I0 reference and PB leg
    set IBG [operating::diode $nmos $devices MNB $current]
    set IB [expr {$IBG + [operating::diode $nmos $devices MNBC $current $IBG]}]
    set PB [expr {$vdd - [operating::diode $pmos $devices MPB $current]}]
    set NP [operating::follower $nmos $devices MNPC $current $IB -1 $vdd $PB]

    # Y branch
    set G1 [expr {$vcm + [operating::diode $nmos $devices {M1A M1B} $current $vcm]}]
    set G2 [expr {$vcm - [operating::diode $pmos $devices {M2A M2B} $current]}]

    # mirror inputs
    set PD [expr {$vdd - [operating::diode $pmos $devices {MPXIA MPXIB} $mirror]}]
    set ND [operating::diode $nmos $devices {MNXIA MNXIB} $mirror]

    # cascode stacks and sources
    set eighth [expr {$mirror / 8.0}]
    set PB1 [expr {$vdd - [operating::diode $pmos $devices MPC1 $eighth]}]
    set VBP [expr {$PB1 - [operating::diode $pmos $devices MPC2 $eighth [expr {$vdd - $PB1}]]}]
    set PC [operating::follower $pmos $devices MPXC $mirror $VBP 1 $vdd $vcm]
    set NB1 [operating::diode $nmos $devices MNC1 $eighth]
    set VBN [expr {$NB1 + [operating::diode $nmos $devices MNC2 $eighth $NB1]}]
    set NC [operating::follower $nmos $devices MNXC $mirror $VBN -1 $vdd $vcm]

    # standing current legs
    set ISG [operating::diode $nmos $devices MNIR $stand]
    set IS [expr {$ISG + [operating::diode $nmos $devices MNIRC $stand $ISG]}]
    set PI [expr {$vdd - [operating::diode $pmos $devices MPIR [expr {$stand / 2.0}]]}]
    set NS [operating::follower $nmos $devices MNISC $stand $IS -1 $vdd $PD]
    set NI [operating::follower $nmos $devices MNIPC [expr {$stand / 2.0}] $IS -1 $vdd $PI]
    set PS [operating::follower $pmos $devices MPISC $stand $VBP 1 $vdd $ND]

    dict create VDD $vdd VCM $vcm IBG $IBG IB $IB PB $PB NP $NP G1 $G1 G2 $G2 \
        PD $PD ND $ND PB1 $PB1 VBP $VBP PC $PC NB1 $NB1 VBN $VBN NC $NC \
        ISG $ISG IS $IS PI $PI NS $NS NI $NI PS $PS
}

# List the saturated non-diode devices
proc cisizer::cells::cccii::saturated {} {
    return {
        MNP   {names MNP           type nmos current {top 1}      d NP  s 0   b 0}
        MNPC  {names MNPC          type nmos current {top 1}      d PB  s NP  b 0}
        MNS   {names MNS           type nmos current {top 1}      d G2  s 0   b 0}
        MPS   {names MPS           type pmos current {top 1}      d G1  s VDD b VDD}
        M3    {names {M3A M3B}     type nmos current {top 1}      d PD  s VCM b 0}
        M4    {names {M4A M4B}     type pmos current {top 1}      d ND  s VCM b VCM}
        MPXO  {names {MPXOA MPXOB} type pmos current {mirror 1}   d PC  s VDD b VDD}
        MPXC  {names MPXC          type pmos current {mirror 1}   d VCM s PC  b VDD}
        MNXO  {names {MNXOA MNXOB} type nmos current {mirror 1}   d NC  s 0   b 0}
        MNXC  {names MNXC          type nmos current {mirror 1}   d VCM s NC  b 0}
        MNCB  {names MNCB          type nmos current {top 0.125}  d VBP s 0   b 0}
        MNCI  {names MNCI          type nmos current {stand 0.125} d VBP s 0  b 0}
        MPCB  {names MPCB          type pmos current {top 0.125}  d VBN s VDD b VDD}
        MPCI  {names MPCI          type pmos current {stand 0.125} d VBN s VDD b VDD}
        MNIS  {names MNIS          type nmos current {stand 1}    d NS  s 0   b 0}
        MNISC {names MNISC         type nmos current {stand 1}    d PD  s NS  b 0}
        MNIP  {names MNIP          type nmos current {stand 0.5}  d NI  s 0   b 0}
        MNIPC {names MNIPC         type nmos current {stand 0.5}  d PI  s NI  b 0}
        MPIS  {names MPIS          type pmos current {stand 1}    d PS  s VDD b VDD}
        MPISC {names MPISC         type pmos current {stand 1}    d ND  s PS  b VDD}
    }
}

# Find the device margins
proc cisizer::cells::cccii::margins {spec tables devices current vdd} {
    variable margin_v
    variable headroom_v
    variable headroom_devices
    set nodes [nodes $spec $tables $devices $current $vdd]
    dict set nodes 0 0.0
    set shares [dict create top $current stand [dict get $spec i_s_ua] \
        mirror [expr {$current + [dict get $spec i_s_ua]}]]
    set rows {}
    dict for {name entry} [saturated] {
        set type [dict get $entry type]
        set sign [expr {$type eq "nmos" ? 1.0 : -1.0}]
        lassign [lmap key {d s b} {dict get $nodes [dict get $entry $key]}] drain source body
        set vds [expr {$sign * ($drain - $source)}]
        set vsb [expr {$sign * ($source - $body)}]
        lassign [dict get $entry current] share fraction
        set drain_current [expr {[dict get $shares $share] * $fraction}]
        lassign [operating::bias_of [dict get $tables $type] $devices [dict get $entry names] $drain_current $vsb $vds] vgs vdsat
        set need [expr {$vdsat + $margin_v}]
        if {$name in $headroom_devices} {
            set need [expr {max($need, $headroom_v)}]
        }
        lappend rows [dict create device $name vds $vds vdsat $vdsat need $need \
            margin [expr {$vds - $need}]]
    }
    return $rows
}

# specification against the tables

# Check the core's currents, quad and headroom
proc cisizer::cells::cccii::check_tables {spec file dir} {
    check_currents $spec $file $dir
    check_quad $spec $file $dir
    check_headroom $spec $file $dir
}

# Check currents against finger ranges
proc cisizer::cells::cccii::check_currents {spec file dir} {
    variable narrowest_leg
    variable roles
    lassign [dict get [kit::hv_ranges [dict get $spec kit]] width] thinnest widest
    set currents [currents $spec]
    set top [dict get $currents top_code]
    set names [dict create \
        top    [list dac "a top-code I0 (i_base_ua + $top i_lsb_ua)"] \
        mirror [list dac "a top-code I0 + I_s (i_base_ua + $top i_lsb_ua + i_s_ua)"] \
        stand  [list i_s_ua "an I_s"]]

    # covered range of each current, with the role at each end
    set ranges {}
    foreach kind [dict keys $names] {
        dict set ranges $kind [dict create low 0 high Inf]
    }
    dict for {name role} $roles {
        set kind [dict get $role current]
        set type [dict get $role type]
        set length [dict get $role l]
        set fingers [dict get $role ng]
        set overdrive [dict get $role overdrive]
        set table [spec::table $spec $file $dir $type tt]
        set density [expr {1.0 / [size::table_width $table $length 0 1.0 $overdrive]}]
        set where "L $length um, $fingers fingers at $overdrive V over V_T, [format %.4g $density] uA/um in [dict get $table file]"
        set low [expr {$narrowest_leg * $thinnest * $density}]
        set high [expr {$fingers * $widest * $density}]
        if {$low > [dict get $ranges $kind low]} {
            dict set ranges $kind low $low
            dict set ranges $kind low_why "the one-finger legs of $name at 1/$narrowest_leg of its width fall under [format %g $thinnest] um ($where)"
        }
        if {$high < [dict get $ranges $kind high]} {
            dict set ranges $kind high $high
            dict set ranges $kind high_why "$name needs fingers wider than [format %g $widest] um ($where)"
        }
    }

    foreach kind {stand top mirror} {
        set range [dict get $ranges $kind]
        lassign [dict get $names $kind] key what
        set current [dict get $currents $kind]
        set low [dict get $range low]
        set high [dict get $range high]
        set text "expected $what from [format %.3g $low] to [format %.3g $high] uA, got '[format %g $current]'"
        if {$current < $low} {
            spec::fail $file $key "$text; below [format %.3g $low] uA [dict get $range low_why]"
        }
        if {$current > $high} {
            spec::fail $file $key "$text; above [format %.3g $high] uA [dict get $range high_why]"
        }
    }
}

# Refuse an R_X that the quad cannot reach at the top-code I0 with
# fingers inside the kit's range
proc cisizer::cells::cccii::check_quad {spec file dir} {
    variable quad
    lassign [dict get [kit::hv_ranges [dict get $spec kit]] width] thinnest widest
    set currents [currents $spec]
    set target [dict get $spec rx_high_code_kohm]
    set what "an R_X that the quad reaches at the top-code I0 of [format %g [dict get $currents top]] uA"
    set inputs [spec::inputs $spec $dir]
    if {[catch {quad $inputs $spec $currents} sizes]} {
        spec::fail $file rx_high_code_kohm "expected $what, got '$target' ([lindex [split $sizes \n] 0])"
    }
    foreach half {n p} {
        set fingers [dict get $quad $half ng]
        set finger [expr {[dict get $sizes width_$half] / 2.0 / $fingers}]
        if {$finger < $thinnest || $finger > $widest} {
            spec::fail $file rx_high_code_kohm "expected $what with fingers of [format %g $thinnest] to [format %g $widest] um, got '$target', for which the $half half needs [format %.3g $finger] um fingers at L [dict get $sizes length_$half] um"
        }
    }
}

# Find a diode's V_GS
proc cisizer::cells::cccii::headroom_diode {table length vsb density} {
    set low [lindex [dict get $table vdss] 0]
    set high [lindex [dict get $table vdss] end]
    set vgs [gmid::vgs_at_density $table $length $vsb $density]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [gmid::vgs_at_density $table $length $vsb $density [expr {min($high, max($low, $vgs))}]]
    }
    return $vgs
}

# Refuse a VCM that leaves a device of the headroom row short at any
# corner. The gates are read from that corner's tables at the tt widths.
proc cisizer::cells::cccii::check_headroom {spec file dir} {
    variable headroom_v
    variable roles
    variable quad
    set vcm [dict get $spec vcm_v]
    set currents [currents $spec]
    set top [dict get $currents top]
    set mirror [dict get $currents mirror]
    set inputs [spec::inputs $spec $dir]
    set sizes [quad $inputs $spec $currents]

    # widths as drawn, each pair of halves snapped to the finger grid
    foreach half {n p} {
        set fingers [dict get $quad $half ng]
        set widths($half) [expr {2 * [size::snap_width [expr {[dict get $sizes width_$half] / 2.0}] $fingers]}]
    }
    foreach name {mirror_p mirror_n} {
        set role [role $inputs $spec $name $currents]
        set snapped [size::snap_width [dict get $role w] [dict get $role ng]]
        set widths($name) [expr {2 * [size::snap_width [expr {$snapped / 2.0}] [dict get $role ng]]}]
    }

    dict for {corner setting} [dict get $spec corners] {
        set n [spec::table $spec $file $dir nmos $corner]
        set p [spec::table $spec $file $dir pmos $corner]
        set supply [dict get $setting vdd_v]
        if {[catch {
            set vgs1 [headroom_diode $n [dict get $sizes length_n] $vcm [expr {$top / $widths(n)}]]
            set vsg2 [headroom_diode $p [dict get $sizes length_p] 0 [expr {$top / $widths(p)}]]
            set vsgPxi [headroom_diode $p [dict get $roles mirror_p l] 0 [expr {$mirror / $widths(mirror_p)}]]
            set vgsNxi [headroom_diode $n [dict get $roles mirror_n l] 0 [expr {$mirror / $widths(mirror_n)}]]
        } message]} {
            spec::fail $file vcm_v "expected a VCM whose headroom the tables give at corner $corner, got '$vcm' ([lindex [split $message \n] 0])"
        }
        set low [expr {$headroom_v + max($vsg2, $vgsNxi)}]
        set high [expr {$supply - $headroom_v - max($vgs1, $vsgPxi)}]
        set rail "VDD $supply V and"
        foreach {devices formula room gate table} [list \
                MPS "VDD - VCM - V_GS1" [expr {$supply - $vcm - $vgs1}] "$rail V_GS1 [format %.3f $vgs1] V" $n \
                MNS "VCM - V_SG2" [expr {$vcm - $vsg2}] "V_SG2 [format %.3f $vsg2] V" $p \
                "M3 and MPXC" "VDD - V_SG,PXI - VCM" [expr {$supply - $vsgPxi - $vcm}] "$rail V_SG,PXI [format %.3f $vsgPxi] V" $p \
                "M4 and MNXC" "VCM - V_GS,NXI" [expr {$vcm - $vgsNxi}] "V_GS,NXI [format %.3f $vgsNxi] V" $n] {
            if {$room >= $headroom_v - 1e-9} {
                continue
            }
            set window [format "%.3f to %.3f V" $low $high]
            if {$low <= $high} {
                set advice "the window at this corner is about $window"
            } else {
                set advice "no VCM leaves $headroom_v V on all of them at this corner ($window), so rx_high_code_kohm or the currents must change"
            }
            spec::fail $file vcm_v "expected a VCM that leaves $headroom_v V across $devices at corner $corner ($formula with $gate from [dict get $table file]), got '$vcm', which leaves [format %.3f $room] V; $advice"
        }
    }
}

# benches

# List the benches and the figures each prints
proc cisizer::cells::cccii::benches {} {
    variable decks
    cells::printed $decks
}

# Return the end-code currents
proc cisizer::cells::cccii::code_currents {spec} {
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    list [dict get $dac i_base_ua] \
        [expr {[dict get $dac i_base_ua] + $top * [dict get $dac i_lsb_ua]}]
}

# Build the core instance line
proc cisizer::cells::cccii::instance_line {ports supply} {
    variable nets
    cells::instance_line cccii $nets $ports $supply
}

# Fill in every deck
proc cisizer::cells::cccii::decks {spec ports} {
    variable decks
    lassign [code_currents $spec] low high
    set texts {}
    dict for {name deck} $decks {
        set values [list \
            @VCM@ [format %g [dict get $spec vcm_v]] \
            @IS@ [bench::microamps [dict get $spec i_s_ua]] \
            @ILOW@ [bench::microamps $low] \
            @IHIGH@ [bench::microamps $high] \
            @CORE@ [instance_line $ports [dict get $deck supply]]]
        dict set texts $name [dict create title [dict get $deck title] \
            text [string map $values [dict get $deck text]]]
    }
    return $texts
}

# prediction check

# List the checked codes
proc cisizer::cells::cccii::codes {spec} {
    set dac [dict get $spec dac]
    set top [expr {(1 << [dict get $dac bits]) - 1}]
    set codes {}
    foreach code [list 0 [expr {($top + 1) / 2}] $top] {
        dict set codes $code [expr {[dict get $dac i_base_ua] + $code * [dict get $dac i_lsb_ua]}]
    }
    return $codes
}

# Sum gm + gmb + gds over the NMOS of a half and gm + gds over the PMOS.
# The PMOS has no gmb term because its bulk sits on its source.
proc cisizer::cells::cccii::half_expression {spec devices figure} {
    variable halves
    set terms {}
    foreach name [dict get $halves $figure] {
        if {![dict exists $devices $name]} {
            return -code error "the sizes have no device $name of the quad"
        }
        set type [dict get $devices $name type]
        set probe "@n.x1.x[string tolower $name].n[dict get $spec devices $type]"
        set quantities [expr {$type eq "nmos" ? {gm gmb gds} : {gm gds}}]
        foreach quantity $quantities {
            lappend terms "$probe\[$quantity\]"
        }
    }
    return "([join $terms { + }]) * 1e6"
}

# Probe both halves
proc cisizer::cells::cccii::half_probes {spec devices} {
    list "op" \
        "let n_half_us = [half_expression $spec $devices n_half_us]" \
        "let p_half_us = [half_expression $spec $devices p_half_us]" \
        "print n_half_us" \
        "print p_half_us"
}

# List the check's runs
proc cisizer::cells::cccii::check_runs {spec devices} {
    variable code_benches
    set corner [check::typical $spec]
    set codes [codes $spec]
    set top [lindex [dict keys $codes] end]
    set supplyCorner [check::highest_supply $spec]
    set runs {}
    dict for {code current} $codes {
        dict for {bench printed} $code_benches {
            dict set runs ${bench}_$code [dict create bench $bench corner $corner \
                title "cisizer check: cccii_$bench at $corner, code $code, I0 $current uA" \
                parameters [list ibias [bench::microamps $current]] \
                probes [expr {$bench eq "rx" ? [half_probes $spec $devices] : {}}] \
                printed [dict keys $printed]]
        }
    }
    dict set runs supply [dict create bench supply corner $supplyCorner \
        title "cisizer check: cccii_supply at $supplyCorner, code $top" \
        parameters [list ibias [bench::microamps [dict get $codes $top]]] \
        probes {} printed {idd_ua}]
    return $runs
}

# Gather the figures of the runs
proc cisizer::cells::cccii::results {spec figures} {
    variable code_benches
    set codes [codes $spec]
    set top [lindex [dict keys $codes] end]
    set results [dict create corner [check::typical $spec] codes {}]
    dict for {code current} $codes {
        set entry [dict create i0_ua $current]
        dict for {bench printed} $code_benches {
            set values [dict get $figures ${bench}_$code]
            dict for {name key} $printed {
                dict set entry $key [dict get $values $name]
            }
        }
        dict set results codes $code $entry
    }
    dict set results supply [dict create corner [check::highest_supply $spec] code $top \
        i0_ua [dict get $codes $top] ua [dict get $figures supply idd_ua]]
    return $results
}

proc cisizer::cells::cccii::value_of {entry key} {
    if {[catch {dict get $entry $key} value]} {
        return ""
    }
    return $value
}

proc cisizer::cells::cccii::positive {path value} {
    if {![datafile::is_number $value] || $value <= 0} {
        return -code error "$path: expected a number above 0, got '$value'"
    }
}

# Check the predictions of the checked codes
proc cisizer::cells::cccii::verify_predictions {spec predictions} {
    if {[catch {dict size $predictions}]} {
        return -code error "not a list of keys and values"
    }
    foreach key {codes alpha supply_ua} {
        if {![dict exists $predictions $key]} {
            return -code error "missing key '$key'"
        }
    }
    foreach code [dict keys [codes $spec]] {
        if {[catch {dict exists [dict get $predictions codes] $code} present] || !$present} {
            return -code error "no figures at code $code"
        }
        foreach key {i0_ua n_half_us p_half_us rx_kohm rz_mohm} {
            positive "codes.$code.$key" [value_of [dict get $predictions codes $code] $key]
        }
    }
    positive alpha [dict get $predictions alpha]
    foreach key {i0_ua total} {
        positive supply_ua.$key [value_of [dict get $predictions supply_ua] $key]
    }
    return $predictions
}

# Check the results of the datasheet
proc cisizer::cells::cccii::verify_results {results} {
    dict get $results corner
    dict for {code figures} [dict get $results codes] {
        foreach key {i0_ua n_half_us p_half_us rx_kohm alpha rz_mohm} {
            report::number [dict get $figures $key]
        }
    }
    dict get $results supply corner
    dict get $results supply code
    report::number [dict get $results supply ua]
    report::number [dict get $results supply i0_ua]
    return $results
}

# Pair every prediction with its simulated figure
proc cisizer::cells::cccii::compare {predictions results} {
    set rows {}
    foreach figure {rx_kohm n_half_us p_half_us alpha rz_mohm} {
        dict for {code simulated} [dict get $results codes] {
            if {$figure eq "alpha"} {
                set predicted [dict get $predictions alpha]
            } else {
                set predicted [dict get $predictions codes $code $figure]
            }
            lappend rows [list $figure $code $predicted [dict get $simulated $figure]]
        }
    }
    if {[dict exists $results supply]} {
        set supply [dict get $results supply]
        lappend rows [list supply_ua [dict get $supply code] \
            [dict get $predictions supply_ua total] [dict get $supply ua]]
    }
    return $rows
}

proc cisizer::cells::cccii::limits {} {
    variable limits
    return $limits
}

# datasheet

proc cisizer::cells::cccii::shown {} {
    variable shown
    return $shown
}

proc cisizer::cells::cccii::unpredicted {} {
    variable unpredicted
    return $unpredicted
}

# Build the prediction rows
proc cisizer::cells::cccii::datasheet_rows {predictions results signoff} {
    set corner [dict get $results corner]
    set codes [dict keys [dict get $results codes]]

    # codes of the one-bias rows
    set placed {alpha {} zout {}}
    if {$signoff ne ""} {
        foreach name {alpha zout} {
            dict set placed $name [report::code_at $results $name [dict get $signoff rows $name ibias]]
        }
    }

    set rows {}
    foreach {key label row} {rx_kohm "R_X (kΩ)" "" n_half_us "n half, gm3 (1 + η3) (uS)" ""
            p_half_us "p half, gm4 (uS)" "" alpha "alpha" alpha rz_mohm "Z output resistance (MΩ)" zout} {
        dict for {code figures} [dict get $results codes] {
            set i0 [format %g [dict get $figures i0_ua]]
            if {$key eq "alpha"} {
                set predicted [dict get $predictions alpha]
            } else {
                set predicted [dict get $predictions codes $code $key]
            }
            set simulated [dict get $figures $key]
            set cells [list $label "code $code, I0 = $i0 uA, $corner" [report::value $predicted] \
                [report::value $simulated] [report::error_text $predicted $simulated]]
            if {$signoff ne ""} {
                set here [expr {$row ne "" && [dict get $placed $row] eq $code ? $row : ""}]
                lappend cells {*}[report::extracted_cells $signoff $here]
            }
            lappend rows $cells
        }
    }

    # R_X ratio of end codes
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set predicted [expr {[dict get $predictions codes $low rx_kohm] / [dict get $predictions codes $high rx_kohm]}]
    set simulated [expr {[dict get $results codes $low rx_kohm] / [dict get $results codes $high rx_kohm]}]
    set cells [list "R_X ratio" "code $low over code $high, $corner" [report::value $predicted] \
        [report::value $simulated] [report::error_text $predicted $simulated]]
    if {$signoff ne ""} {
        lappend cells {*}[report::extracted_cells $signoff rx_ratio]
    }
    lappend rows $cells

    # Hold the predicted supply against the corner that the check ran, because
    # the sum of the branch currents is the same at every corner.
    set supply [dict get $results supply]
    set i0 [dict get $supply i0_ua]
    set predicted [dict get $predictions supply_ua total]
    set cells [list "supply current (uA)" \
        "code [dict get $supply code], I0 = [format %g $i0] uA, [dict get $supply corner]" \
        [report::value $predicted] [report::value [dict get $supply ua]] [report::error_text $predicted [dict get $supply ua]]]
    if {$signoff ne ""} {
        set ibias [dict get $signoff rows supply ibias]
        if {$ibias eq ""} {
            return -code error -errorcode {CISIZER PLACE} "budget row supply names no ibias"
        }
        if {abs($ibias - $i0) > 1e-6 * $i0} {
            return -code error -errorcode {CISIZER PLACE} "budget row supply was measured at ibias=[format %g $ibias]u, the schematic at I0 = [format %g $i0] uA"
        }
        lappend cells {*}[report::extracted_cells $signoff supply]
    }
    lappend rows $cells
    return $rows
}

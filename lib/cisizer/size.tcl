# CCCII+ core sizing

namespace eval cisizer::size {
    namespace path ::cisizer

    # finger width grid, um
    variable snap 0.05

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

    # MIM side of the Y-to-Z feedforward capacitor, about 340 fF
    variable feedforward_um 15

    variable ports {VDD VSS Y X Z IB IS}
}

proc cisizer::size::fail {message} {
    return -code error $message
}

# List the bias currents
proc cisizer::size::currents {spec} {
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

# Load the sizing inputs
proc cisizer::size::inputs {spec dir} {
    set processFile [file join $dir process.tcl]
    if {![file exists $processFile]} {
        fail "$processFile: process file not found, run 'bin/cisizer characterize' first"
    }
    set process [process::read $processFile]
    set tables {}
    foreach role {nmos pmos} {
        set device [dict get $spec devices $role]
        set file [file join $dir ${device}_tt.tbl]
        if {![file exists $file]} {
            fail "$file: gm/ID table not found, run 'bin/cisizer characterize' first"
        }
        dict set tables $role [gmid::load $file]
    }
    dict create process $process tables $tables dir $dir
}

# Load the corner tables
proc cisizer::size::corner_tables {spec dir} {
    set tables {}
    foreach corner [dict keys [dict get $spec corners]] {
        foreach role {nmos pmos} {
            set file [file join $dir [dict get $spec devices $role]_$corner.tbl]
            if {![file exists $file]} {
                fail "$file: gm/ID table of corner $corner not found, run 'bin/cisizer characterize' first"
            }
            dict set tables $corner $role [gmid::load $file]
        }
    }
    return $tables
}

# Check V_DS at every corner
proc cisizer::size::operating_check {spec dir devices currents} {
    set codes [dict create 0 [dict get $currents codes 0] \
        [dict get $currents top_code] [dict get $currents top]]
    set rows [operating::sweep $spec [corner_tables $spec $dir] $devices $codes]
    puts "size: the three tightest devices over every corner at codes 0 and [dict get $currents top_code]"
    foreach row [operating::tightest $rows 3] {
        puts "size:   [operating::row_line $row]"
    }
    set miss [operating::first_miss $rows]
    if {[llength $miss]} {
        fail [format "size: %s at %s, code %d: V_DS %.3f V is under the %.3f V it needs (V_DS,sat %.3f V plus %.0f mV%s); no sizes written" \
            [dict get $miss device] [dict get $miss corner] [dict get $miss code] [dict get $miss vds] \
            [dict get $miss need] [dict get $miss vdsat] [expr {1000 * $::cisizer::operating::margin_v}] \
            [expr {[dict get $miss device] in $::cisizer::operating::headroom_devices ? ", or the headroom row's [format %.1f $::cisizer::operating::headroom_v] V" : ""}]]
    }
    return $rows
}

proc cisizer::size::process_value {inputs spec type key} {
    set device [dict get $spec devices $type]
    set entry [dict get $inputs process devices $device tt]
    dict get $entry $key
}

# Find the square-law width
proc cisizer::size::square_law_width {ucox_ua_v2 length current_ua overdrive_v} {
    expr {2.0 * $current_ua * $length / ($ucox_ua_v2 * $overdrive_v * $overdrive_v)}
}

# Find the table width
proc cisizer::size::table_width {table length vsb current_ua overdrive_v} {
    set vt [gmid::lookup $table vt_v $length $vsb 1.0]
    set density [gmid::lookup $table id_w_ua_um $length $vsb [expr {$vt + $overdrive_v}]]
    expr {$current_ua / $density}
}

# Snap fingers to the grid
proc cisizer::size::snap_width {width fingers} {
    variable snap
    set finger [expr {max($snap, round($width / $fingers / $snap) * $snap)}]
    expr {double([format %.4f [expr {$finger * $fingers}]])}
}

# Size one role
proc cisizer::size::role {inputs spec name currents} {
    variable roles
    set role [dict get $roles $name]
    set type [dict get $role type]
    set length [dict get $role l]
    set current [dict get $currents [dict get {mirror mirror top top stand stand} [dict get $role current]]]
    set overdrive [dict get $role overdrive]
    set ucox [process_value $inputs $spec $type ucox_ua_v2]
    set square [square_law_width $ucox $length $current $overdrive]
    set table [dict get $inputs tables $type]
    set corrected [table_width $table $length 0 $current $overdrive]
    dict create type $type l $length ng [dict get $role ng] square $square w $corrected
}

# Find the square-law R_X
proc cisizer::size::rx_square_law {kn_ua_v2 kp_ua_v2 eta current_ua} {
    set gm_n [expr {sqrt(2.0 * $kn_ua_v2 * $current_ua) * (1.0 + $eta)}]
    set gm_p [expr {sqrt(2.0 * $kp_ua_v2 * $current_ua)}]
    expr {1000.0 / ($gm_n + $gm_p)}
}

# Solve the square-law K of both halves for an R_X, with K_n equal to K_p.
proc cisizer::size::k_for_rx {rx_kohm eta current_ua} {
    expr {1.0 / (2.0 * $current_ua * pow($rx_kohm / 1000.0 * (2.0 + $eta), 2))}
}

# Look up the table gm
proc cisizer::size::table_gm {table length vsb width current_ua} {
    set density [expr {$current_ua / $width}]
    set vgs [gmid::vgs_at_density $table $length $vsb $density]
    set gm_id [gmid::lookup $table gm_id_1_v $length $vsb $vgs]
    set gmb_gm [gmid::lookup $table gmb_gm $length $vsb $vgs]
    dict create gm [expr {$gm_id * $current_ua}] gmb_gm $gmb_gm vgs $vgs
}

# Size the quad
proc cisizer::size::quad {inputs spec currents} {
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

# Build a device entry
proc cisizer::size::device {type d g s b w l ng group} {
    list type $type d $d g $g s $s b $b w $w l $l ng $ng group $group
}

# Size every device
proc cisizer::size::core {spec dir} {
    variable quad
    variable feedforward_um
    set inputs [inputs $spec $dir]
    set currents [currents $spec]

    # quad halves
    set quadSizes [quad $inputs $spec $currents]
    set quadFingersN [dict get $quad n ng]
    set quadFingersP [dict get $quad p ng]
    set quadWidthN [snap_width [expr {[dict get $quadSizes width_n] / 2.0}] $quadFingersN]
    set quadWidthP [snap_width [expr {[dict get $quadSizes width_p] / 2.0}] $quadFingersP]
    set quadLengthN [dict get $quadSizes length_n]
    set quadLengthP [dict get $quadSizes length_p]

    # role sizes
    set roles {}
    foreach name {mirror_p mirror_n cascode_p cascode_n bias_n bias_p stand_n stand_p} {
        dict set roles $name [role $inputs $spec $name $currents]
    }
    foreach name [dict keys $roles] {
        set entry [dict get $roles $name]
        dict set roles $name w [snap_width [dict get $entry w] [dict get $entry ng]]
    }
    foreach name [dict keys $roles] {
        foreach key {w l ng} {
            set $name.$key [dict get $roles $name $key]
        }
    }
    set mirrorWidthP [snap_width [expr {${mirror_p.w} / 2.0}] ${mirror_p.ng}]
    set mirrorWidthN [snap_width [expr {${mirror_n.w} / 2.0}] ${mirror_n.ng}]

    set devices {}
    foreach {name nets} {M1A {G1 G1 Y VSS} M1B {G1 G1 Y VSS} M3A {PD G1 X VSS} M3B {PD G1 X VSS}} {
        dict set devices $name [device nmos {*}$nets $quadWidthN $quadLengthN $quadFingersN quadn]
    }
    foreach {name nets} {M2A {G2 G2 Y Y} M2B {G2 G2 Y Y} M4A {ND G2 X X} M4B {ND G2 X X}} {
        dict set devices $name [device pmos {*}$nets $quadWidthP $quadLengthP $quadFingersP quadp]
    }

    # X-branch mirrors and Z cascodes
    foreach {name nets} {MPXIA {PD PD VDD VDD} MPXIB {PD PD VDD VDD} MPXOA {PC PD VDD VDD} MPXOB {PC PD VDD VDD}} {
        dict set devices $name [device pmos {*}$nets $mirrorWidthP ${mirror_p.l} ${mirror_p.ng} mirrorp]
    }
    dict set devices MPXC [device pmos Z VBP PC VDD ${cascode_p.w} ${cascode_p.l} ${cascode_p.ng} cascp]
    foreach {name nets} {MNXIA {ND ND VSS VSS} MNXIB {ND ND VSS VSS} MNXOA {NC ND VSS VSS} MNXOB {NC ND VSS VSS}} {
        dict set devices $name [device nmos {*}$nets $mirrorWidthN ${mirror_n.l} ${mirror_n.ng} mirrorn]
    }
    dict set devices MNXC [device nmos Z VBN NC VSS ${cascode_n.w} ${cascode_n.l} ${cascode_n.ng} cascn]

    # I0 reference, Y-branch source and sink
    foreach {name nets} {MNB {IBG IBG VSS VSS} MNS {G2 IBG VSS VSS} MNP {NP IBG VSS VSS}} {
        dict set devices $name [device nmos {*}$nets ${bias_n.w} ${bias_n.l} ${bias_n.ng} biasn]
    }
    dict set devices MNBC [device nmos IB IB IBG VSS ${cascode_n.w} ${cascode_n.l} ${cascode_n.ng} cascn]
    dict set devices MNPC [device nmos PB IB NP VSS ${cascode_n.w} ${cascode_n.l} ${cascode_n.ng} cascn]
    dict set devices MNCB [device nmos VBP IBG VSS VSS [finger_width ${bias_n.w} ${bias_n.ng}] ${bias_n.l} 1 biasn]
    foreach {name nets} {MPB {PB PB VDD VDD} MPS {G1 PB VDD VDD}} {
        dict set devices $name [device pmos {*}$nets ${bias_p.w} ${bias_p.l} ${bias_p.ng} biasp]
    }
    dict set devices MPCB [device pmos VBN PB VDD VDD [finger_width ${bias_p.w} ${bias_p.ng}] ${bias_p.l} 1 biasp]

    # cascoded standing current legs
    set stand_n_half [half_width ${stand_n.w}]
    foreach {name nets} {MNIR {ISG ISG VSS VSS} MNIS {NS ISG VSS VSS}} {
        dict set devices $name [device nmos {*}$nets ${stand_n.w} ${stand_n.l} ${stand_n.ng} standn]
    }
    dict set devices MNIP [device nmos NI ISG VSS VSS $stand_n_half ${stand_n.l} [expr {${stand_n.ng} / 2}] standn]
    dict set devices MNCI [device nmos VBP ISG VSS VSS [snap_width [expr {${stand_n.w} / 8.0}] 1] ${stand_n.l} 1 standn]
    set cascode_n_half [half_width ${cascode_n.w}]
    set cascode_n_quarter [half_width $cascode_n_half]
    dict set devices MNIRC [device nmos IS IS ISG VSS $cascode_n_half ${cascode_n.l} [expr {${cascode_n.ng} / 2}] cascn]
    dict set devices MNISC [device nmos PD IS NS VSS $cascode_n_half ${cascode_n.l} [expr {${cascode_n.ng} / 2}] cascn]
    dict set devices MNIPC [device nmos PI IS NI VSS $cascode_n_quarter ${cascode_n.l} [expr {${cascode_n.ng} / 4}] cascn]
    set stand_p_finger [finger_width ${stand_p.w} ${stand_p.ng}]
    dict set devices MPIR [device pmos PI PI VDD VDD $stand_p_finger ${stand_p.l} 1 standp]
    dict set devices MPIS [device pmos PS PI VDD VDD ${stand_p.w} ${stand_p.l} ${stand_p.ng} standp]
    dict set devices MPCI [device pmos VBN PI VDD VDD [snap_width [expr {$stand_p_finger / 4.0}] 1] ${stand_p.l} 1 standp]
    dict set devices MPISC [device pmos ND VBP PS VDD [half_width ${cascode_p.w}] ${cascode_p.l} [expr {${cascode_p.ng} / 2}] cascp]

    # eighth-current cascode bias stacks
    dict set devices MPC1 [device pmos PB1 PB1 VDD VDD [finger_width $mirrorWidthP ${mirror_p.ng}] ${mirror_p.l} 1 cascp]
    dict set devices MPC2 [device pmos VBP VBP PB1 VDD [finger_width ${cascode_p.w} ${cascode_p.ng}] ${cascode_p.l} 1 cascp]
    dict set devices MNC1 [device nmos NB1 NB1 VSS VSS [finger_width $mirrorWidthN ${mirror_n.ng}] ${mirror_n.l} 1 mirrorn]
    dict set devices MNC2 [device nmos VBN VBN NB1 VSS [finger_width ${cascode_n.w} ${cascode_n.ng}] ${cascode_n.l} 1 cascn]

    # feedforward capacitor
    dict set devices CFF [list type cmim plus Z minus Y w $feedforward_um l $feedforward_um group feedforward]

    dict create devices $devices quad $quadSizes roles $roles currents $currents inputs $inputs
}

# Width of one finger
proc cisizer::size::finger_width {width fingers} {
    expr {double([format %.4f [expr {$width / $fingers}]])}
}

proc cisizer::size::half_width {width} {
    expr {double([format %.4f [expr {$width / 2.0}]])}
}

# Write the sizes file
proc cisizer::size::write_sizes {file generator devices} {
    variable ports
    set lines [list "# generated by $generator; do not edit" "" "set cccii_ports {$ports}" "" "set cccii_devices \{"]
    dict for {name entry} $devices {
        lappend lines [format "    %-5s {%s}" $name $entry]
    }
    lappend lines "\}"
    datafile::write_lines $file $lines
}

# Sum the supply branches
proc cisizer::size::supply {currents} {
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

proc cisizer::size::print_supply {supply} {
    puts "size: supply of the core at the top code, the sum of its branch currents at any corner"
    foreach {name value} [dict get $supply branches] {
        puts [format "size:   %-40s %7.2f uA" $name $value]
    }
    puts [format "size:   %-40s %7.2f uA" total [dict get $supply total]]
}

# Size the core
proc cisizer::size::run {specFile out} {
    set spec [spec::read $specFile]
    spec::check_tables $spec $specFile [file join data gmid]
    set generator "bin/cisizer size -spec $specFile"
    set sized [core $spec [file join data gmid]]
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

    set supply [supply $currents]
    print_supply $supply

    set predictions [predict::core $spec [dict get $sized inputs] $devices $currents]
    operating_check $spec [file join data gmid] $devices $currents
    write_sizes [file join $out sizes.tcl] $generator $devices
    predict::write [file join $out predictions.tcl] $generator $predictions $supply
    dict for {code figures} [dict get $predictions codes] {
        puts [format "size: code %2d I0 %5.2f uA: R_X %.3f kOhm, n half %.2f uS, p half %.2f uS, R_Z %.1f MOhm" $code \
            [dict get $figures i0_ua] [dict get $figures rx_kohm] [dict get $figures n_half_us] \
            [dict get $figures p_half_us] [dict get $figures rz_mohm]]
    }
    puts "size: wrote [file join $out sizes.tcl] and [file join $out predictions.tcl]"
}

# Balanced buffer cell

namespace eval cisizer::cells::bobuf {
    namespace path ::cisizer

    variable ports {VDD VSS IN VCM WP WN IBUF}

    # input pairs and their finger width limit
    variable pair {type pmos l 0.5 gm_id 15 finger_um 10}

    # Tails and the reference run at gm/ID 6 at the sizing corner, which
    # keeps them in strong inversion for matching.
    variable tail {type pmos l 4 gm_id 6}
    variable reference {type nmos l 8 gm_id 6}

    # NMOS loads, sized for this V_GS at tt
    variable load {type nmos l 4 vgs_v 1.05}

    # W- first stage. The tail sets the loop's crossover against the
    # capacitance of N and GF. The pairs are sized in the square law to
    # steer fully at steer times the swing with the highest µCox of any
    # corner. Below 1 is usable, because in moderate inversion they steer
    # more gradually, and the wider pair buys back the bandwidth that the
    # wiring of N takes after extraction.
    variable first {type pmos l 2.5 units 16 steer 0.9}

    # W- mirror, long and wide for matching. Its drain capacitance is part
    # of the compensation on N, so a narrower mirror peaks more.
    variable mirror {type nmos l 10 density_ua_um 0.2 finger_um 10}

    # rppd segments in front of the mirror's output gate
    variable filter {segments 2 w 0.5 l 24}

    # level shift from N down to the follower's gate GF
    variable shift {units 2 type pmos w 1 l 2 cap_um 16}

    # W- output follower, whose gm places the output pole at pole_ratio
    # times the largest W- bandwidth row. Its current density keeps the
    # gate small, because the gate's load on GF costs the loop phase.
    variable follower {type pmos l 0.45 density_ua_um 0.4 pole_ratio 1.7 finger_um 8}

    # Capacitance per um of drawn width of the devices on N, the W- tails
    # and WN. It stands for junctions and intrinsic charge that the tables
    # do not hold, and it is fitted to the W- bandwidth and peaking of the
    # schematic at tt (balanced buffer design note, section W- model).
    variable node_ff_um 0.6

    # V_DS margin over V_DS,sat
    variable margin_v 0.05

    # input swing of the headroom check
    variable swing_v 0.3

    # decks with their placeholders
    variable decks {
        bw {
            supply vdd_src
            title "bobuf -3 dB bandwidth of W+ and W- with both outputs loaded"
            text {.param cload=1p

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf @IBUF@
VCM vcm 0 @VCM@

* input about VCM, both outputs loaded
VIN in 0 dc @VCM@ ac 1
@BUFFER@
CWP wp 0 {cload}
CWN wn 0 {cload}

.control
set num_threads=1
ac dec 100 10k 1g
let wp_rel_db = db(v(wp) / v(wp)[0])
let wn_rel_db = db(v(wn) / v(wn)[0])
meas ac wp_hz when wp_rel_db=-3.0103 fall=1
meas ac wn_hz when wn_rel_db=-3.0103 fall=1
let wp_mhz = wp_hz / 1e6
let wn_mhz = wn_hz / 1e6
print wp_mhz
print wn_mhz
.endc
.end
}
        }
        gain {
            supply vdd_src
            title "bobuf gain of W+ and W- at 10 kHz, with its sign"
            text {.param cload=1p

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf @IBUF@
VCM vcm 0 @VCM@

* input about VCM, both outputs loaded
VIN in 0 dc @VCM@ ac 1
@BUFFER@
CWP wp 0 {cload}
CWN wn 0 {cload}

.control
set num_threads=1
ac lin 1 10k 10k
let wp = real(v(wp))
let wn = real(v(wn))
print wp
print wn
.endc
.end
}
        }
        offset {
            supply vdd_src
            title "bobuf output offset of W+ and W- from VCM"
            text {
* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf @IBUF@
VCM vcm 0 @VCM@

* input at VCM
VIN in 0 @VCM@
@BUFFER@

.control
set num_threads=1
op
let wp_mv = (v(wp) - v(vcm)) * 1000
let wn_mv = (v(wn) - v(vcm)) * 1000
print wp_mv
print wn_mv
.endc
.end
}
        }
        lin {
            supply vdd_src
            title "bobuf large-signal gain error of W- from IN = VCM to IN = VCM + swing"
            text {.param swing=0.3

* supply and bias
VDD vdd_src 0 {vdd}
VSS vss 0 0
IB0 vdd_src ibuf @IBUF@
VCM vcm 0 @VCM@

* input stepped from VCM to VCM + swing
VSTEP step 0 0
BIN in 0 v = @VCM@ + v(step) * {swing}
@BUFFER@

.control
set num_threads=1
dc VSTEP 0 1 1
let err_pct = 100 * ((v(wn)[1] - v(wn)[0]) / (-(v(in)[1] - v(in)[0])) - 1)
print err_pct
.endc
.end
}
        }
        supply {
            supply vdd
            title "bobuf supply current, the IBUF source excluded"
            text {
* supply, with the meter after the IBUF source
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0
VSS vss 0 0
IB0 vdd_src ibuf @IBUF@
VCM vcm 0 @VCM@

* input at VCM
VIN in 0 @VCM@
@BUFFER@

.control
set num_threads=1
op
let idd_ua = i(vidd) * 1e6
print idd_ua
.endc
.end
}
        }
    }

    # bench net of each port
    variable nets {VSS vss IN in VCM vcm WP wp WN wn IBUF ibuf}

    # relative error limits of the check, with the printed names
    variable limits {
        gain_wp   {label "W+ gain" limit 0.02}
        gain_wn   {label "W- gain" limit 0.02}
        gm_us     {label "gm"      limit 0.15}
        bw_mhz    {label "bw"      limit 0.15}
        supply_ua {label "supply"  limit 0.10}
    }

    # probed pair of each output
    variable probed {wp {M1A M1B} wn {M8A M8B}}

    # shown budget rows and units
    variable shown {bw_wp MHz bw_wn MHz bw_wn_inductor MHz gain_wp "" gain_wn "" offset_wp mV offset_wn mV \
        gain_error_wn % supply uA}

    # rows with no prediction
    variable unpredicted {
        gain_error_wn "W- gain error from IN = VCM to VCM ± 0.3 V (%)"
    }
}

proc cisizer::cells::bobuf::title {} {
    return "balanced buffer"
}

proc cisizer::cells::bobuf::ports {} {
    variable ports
    return $ports
}

proc cisizer::cells::bobuf::fail {message} {
    return -code error $message
}

# sizing inputs

# Pick the sizing corner
proc cisizer::cells::bobuf::sizing_corner {spec} {
    set picked ""
    dict for {name setting} [dict get $spec corners] {
        if {[dict get $setting mos] ne "ss"} {
            continue
        }
        if {$picked eq "" || [dict get $setting temp_c] > [dict get $spec corners $picked temp_c]} {
            set picked $name
        }
    }
    if {$picked eq ""} {
        fail "the specification has no corner with mos ss to size the buffer at"
    }
    return $picked
}

# Read µCox of a type at a corner
proc cisizer::cells::bobuf::mobility {inputs spec type corner} {
    set device [dict get $spec devices $type]
    dict get $inputs process devices $device $corner ucox_ua_v2
}

# Read the target transconductances
proc cisizer::cells::bobuf::targets {spec} {
    set targets {}
    dict for {name entry} [dict get $spec buffer bandwidths] {
        set output [string range $name 0 1]
        set gm [expr {2.0 * acos(-1) * [dict get $entry mhz] * [dict get $entry load_pf]}]
        if {![dict exists $targets $output] || $gm > [dict get $targets $output]} {
            dict set targets $output $gm
        }
    }
    return $targets
}

# Count the tail units of a pair
proc cisizer::cells::bobuf::tail_units {gm_us gm_id unit_ua} {
    expr {int(ceil(2.0 * $gm_us / $gm_id / $unit_ua - 1e-9))}
}

# Size one transconductor from the square law, corrected by the table.
# The correction is the ratio of the table's width to the square-law
# width with the table's own fitted µCox, so the µCox passed in sets the
# drawn width.
proc cisizer::cells::bobuf::transconductor {inputs spec corner tables type ucox gm_us side_ua} {
    variable pair
    set length [dict get $pair l]
    set table [dict get $tables $type]
    lassign [gmid::at_gm_id $table id_w_ua_um $length 0 [dict get $pair gm_id]] vgs density
    set width [expr {$side_ua / $density}]
    set fitted [mobility $inputs $spec $type $corner]
    set fitted_square [expr {$gm_us * $gm_us * $length / (2.0 * $fitted * $side_ua)}]
    set correction [expr {$width / $fitted_square}]
    set square [expr {$gm_us * $gm_us * $length / (2.0 * $ucox * $side_ua)}]
    dict create square $square correction $correction w [expr {$square * $correction}] \
        l $length density $density vgs $vgs
}

# Find the width at a gm/ID
proc cisizer::cells::bobuf::unit_width {tables role current_ua} {
    set table [dict get $tables [dict get $role type]]
    lassign [gmid::at_gm_id $table id_w_ua_um [dict get $role l] 0 [dict get $role gm_id]] vgs density
    expr {$current_ua / $density}
}

# Find the load density at tt
proc cisizer::cells::bobuf::load_density {inputs} {
    variable load
    gmid::lookup [dict get $inputs tables [dict get $load type]] id_w_ua_um [dict get $load l] 0 [dict get $load vgs_v]
}

# Split a pair width into two halves
proc cisizer::cells::bobuf::halves {width} {
    variable pair
    set half [expr {$width / 2.0}]
    set fingers [expr {max(1, int(ceil($half / [dict get $pair finger_um] - 1e-9)))}]
    list [size::snap_width $half $fingers] $fingers
}

# Size every device
proc cisizer::cells::bobuf::cell {spec dir} {
    variable pair
    variable tail
    variable reference
    variable load
    variable first
    variable mirror
    variable filter
    variable shift
    variable follower
    set inputs [size::inputs $spec $dir]
    set corner [sizing_corner $spec]
    set tables [dict get [size::corner_tables $spec $dir] $corner]
    set unit [dict get $spec buffer unit_ua]
    set ibuf [dict get $spec buffer ibuf_ua]
    set gm_id [dict get $pair gm_id]
    set targets [targets $spec]

    # W+ tail and side current
    set units [dict create wp [tail_units [dict get $targets wp] $gm_id $unit] wn [dict get $first units]]
    set side_wp [expr {[dict get $units wp] * $unit / 2.0}]
    set side_wn [expr {[dict get $units wn] * $unit / 2.0}]
    set gm_wp [expr {$gm_id * $side_wp}]
    set wp [transconductor $inputs $spec $corner $tables pmos [mobility $inputs $spec pmos $corner] $gm_wp $side_wp]

    # W- pairs, each sized with the µCox of its own type
    set type [dict get $first type]
    set input [steered_pair $spec $inputs $type [expr {2.0 * $side_wn}]]
    set feedback [steered_pair $spec $inputs $type [expr {2.0 * $side_wn}]]

    # W- output follower
    set output [output_follower $tables [dict get $targets wn] $unit]
    dict set units output [dict get $output units]
    dict set units shift [dict get $shift units]

    # reference, tail and load units
    set unit_n [size::snap_width [unit_width $tables $reference $unit] 1]
    set unit_p [size::snap_width [unit_width $tables $tail $unit] 1]
    set density [load_density $inputs]
    set load_wp [size::snap_width [expr {$side_wp / $density / 2.0}] 1]
    set legs [expr {int(round($ibuf / $unit))}]

    set devices {}
    set length_n [dict get $reference l]
    set length_p [dict get $tail l]
    set length_load [dict get $load l]

    # bias
    set half_legs [expr {$legs / 2}]
    foreach name {MNRA MNRB} {
        dict set devices $name [size::device nmos IBUF IBUF VSS VSS [expr {$half_legs * $unit_n}] $length_n $half_legs refn]
    }
    dict set devices MNB [size::device nmos PB IBUF VSS VSS $unit_n $length_n 1 refn]
    set count [dict get $shift units]
    dict set devices MNS [size::device nmos GF IBUF VSS VSS [size::snap_width [expr {$count * $unit_n}] $count] $length_n $count refn]
    dict set devices MPB [size::device pmos PB PB VDD VDD $unit_p $length_p 1 tailp]

    # tails
    foreach {name node count} [list MPT1 T1 [dict get $units wp] MPT2 T2 [dict get $units wn] MPT3 T3 [dict get $units wn] \
            MPT4 WN [dict get $units output] MPS N [dict get $units shift]] {
        dict set devices $name [size::device pmos $node PB VDD VDD \
            [size::snap_width [expr {$count * $unit_p}] $count] $length_p $count tailp]
    }

    # W+ follower
    lassign [halves [dict get $wp w]] width fingers
    set length [dict get $wp l]
    foreach {name nets} {M1A {D1 IN T1 T1} M1B {D1 IN T1 T1} M2A {WP WP T1 T1} M2B {WP WP T1 T1}} {
        dict set devices $name [size::device pmos {*}$nets $width $length $fingers pairwp]
    }
    foreach {name nets} {M3A {D1 D1 VSS VSS} M3B {D1 D1 VSS VSS} M4A {WP D1 VSS VSS} M4B {WP D1 VSS VSS}} {
        dict set devices $name [size::device nmos {*}$nets $load_wp $length_load 1 loadwp]
    }

    # W- pairs: the sides at IN and WN drain into N, the VCM sides into D2
    foreach {steered names} [list $input {M5A {D2 VCM T2 T2} M5B {D2 VCM T2 T2} M6A {N IN T2 T2} M6B {N IN T2 T2}} \
            $feedback {M7A {D2 VCM T3 T3} M7B {D2 VCM T3 T3} M8A {N WN T3 T3} M8B {N WN T3 T3}}] {
        lassign [halves [dict get $steered w]] width fingers
        foreach {name nets} $names {
            dict set devices $name [size::device pmos {*}$nets $width [dict get $steered l] $fingers pairwn]
        }
    }

    # mirror, its output gate behind the filter
    set half [expr {2.0 * $side_wn / [dict get $mirror density_ua_um] / 2.0}]
    set fingers [expr {max(1, int(ceil($half / [dict get $mirror finger_um] - 1e-9)))}]
    set half [size::snap_width $half $fingers]
    foreach {name nets} {M9A {D2 D2 VSS VSS} M9B {D2 D2 VSS VSS} M10A {N G10 VSS VSS} M10B {N G10 VSS VSS}} {
        dict set devices $name [size::device nmos {*}$nets $half [dict get $mirror l] $fingers loadwn]
    }
    set segments [dict get $filter segments]
    for {set index 1} {$index <= $segments} {incr index} {
        set from [expr {$index == 1 ? "D2" : "F[expr {$index - 1}]"}]
        set to [expr {$index == $segments ? "G10" : "F$index"}]
        dict set devices RF$index [dict create type rppd plus $from minus $to bulk VSS \
            w [dict get $filter w] l [dict get $filter l] group filter]
    }

    # level shift from N to GF
    dict set devices MSH [size::device pmos GF VSS N N [dict get $shift w] [dict get $shift l] 1 shift]
    dict set devices CS [dict create type cmim plus N minus GF w [dict get $shift cap_um] l [dict get $shift cap_um] group shift]

    # output follower, its well on WN
    lassign [dict get $output halves] width fingers
    foreach name {M11A M11B} {
        dict set devices $name [size::device pmos VSS GF WN WN $width [dict get $follower l] $fingers follower]
    }

    dict create devices $devices inputs $inputs corner $corner targets $targets units $units \
        transconductors [dict create follower $wp input $input feedback $feedback] \
        output $output sides [dict create wp $side_wp wn $side_wn] load_density $density
}

# Size the W- pairs. In the square law a pair of W/L = 2 I_T / (µCox V²)
# steers its whole tail at V, taken as steer times the swing with the
# highest µCox of any corner.
proc cisizer::cells::bobuf::steered_pair {spec inputs type tail_ua} {
    variable first
    variable swing_v
    set device [dict get $spec devices $type]
    set highest ""
    dict for {corner entry} [dict get $inputs process devices $device] {
        if {[dict exists $entry ucox_ua_v2] && ($highest eq "" || [dict get $entry ucox_ua_v2] > [lindex $highest 1])} {
            set highest [list $corner [dict get $entry ucox_ua_v2]]
        }
    }
    if {$highest eq ""} {
        fail "the process file has no µCox of $device"
    }
    lassign $highest corner ucox
    set steer [expr {[dict get $first steer] * $swing_v}]
    set aspect [expr {2.0 * $tail_ua / ($ucox * $steer * $steer)}]
    dict create w [expr {$aspect * [dict get $first l]}] l [dict get $first l] aspect $aspect \
        corner $corner ucox $ucox steer_v $steer
}

# Size the W- output follower from the table at the sizing corner
proc cisizer::cells::bobuf::output_follower {tables target_us unit_ua} {
    variable follower
    set table [dict get $tables [dict get $follower type]]
    set density [dict get $follower density_ua_um]
    set vgs [gmid::vgs_at_density $table [dict get $follower l] 0 $density]
    set gm_id [gmid::lookup $table gm_id_1_v [dict get $follower l] 0 $vgs]
    set gm [expr {[dict get $follower pole_ratio] * $target_us}]
    set units [expr {int(ceil($gm / $gm_id / $unit_ua - 1e-9))}]
    set current [expr {$units * $unit_ua}]
    set half [expr {$current / $density / 2.0}]
    set fingers [expr {max(1, int(ceil($half / [dict get $follower finger_um] - 1e-9)))}]
    dict create gm_us $gm gm_id $gm_id units $units current_ua $current density $density vgs $vgs \
        halves [list [size::snap_width $half $fingers] $fingers]
}

# Sum the supply branches
proc cisizer::cells::bobuf::supply {spec units} {
    set unit [dict get $spec buffer unit_ua]
    set branches [list \
        "PB diode" $unit \
        "W+ tail" [expr {[dict get $units wp] * $unit}] \
        "W- input tail" [expr {[dict get $units wn] * $unit}] \
        "W- feedback tail" [expr {[dict get $units wn] * $unit}] \
        "W- level shift" [expr {[dict get $units shift] * $unit}] \
        "W- output follower" [expr {[dict get $units output] * $unit}]]
    set total 0.0
    foreach {name value} $branches {
        set total [expr {$total + $value}]
    }
    dict create branches $branches total $total
}

# predictions

# Find gm, gds and cgg of a device at tt
proc cisizer::cells::bobuf::figures {table length density current vds} {
    set vgs [gmid::vgs_at_density $table $length 0 $density $vds]
    dict create vgs $vgs \
        gm [expr {[gmid::lookup $table gm_id_1_v $length 0 $vgs $vds] * $current}] \
        gds [expr {[gmid::lookup $table gds_id_1_v $length 0 $vgs $vds] * $current}] \
        cgg [expr {[gmid::lookup $table cgg_w_ff_um $length 0 $vgs $vds] * $current / $density}]
}

# Predict W+ at tt. Each device is taken at the density that its role was
# sized for, not at its drawn width, so a width that misses its density
# shows in the check.
proc cisizer::cells::bobuf::stage {inputs spec sized output} {
    variable pair
    variable load
    if {$output ne "wp"} {
        return -code error "stage models W+ only; W- has its own model"
    }
    set vcm [dict get $spec vcm_v]
    set pmos [dict get $inputs tables pmos]
    set nmos [dict get $inputs tables nmos]
    set length [dict get $pair l]
    set side [dict get $sized sides wp]
    set density [dict get $sized transconductors follower density]
    set loadDensity [dict get $sized load_density]

    # nodes
    set source [gmid::vgs_at_density $pmos $length 0 $density $vcm]
    set tail [expr {$vcm + $source}]
    set diode [gmid::vgs_at_density $nmos [dict get $load l] 0 $loadDensity 1.0]
    set diode [gmid::vgs_at_density $nmos [dict get $load l] 0 $loadDensity $diode]

    # devices
    set input [figures $pmos $length $density $side [expr {$tail - $diode}]]
    set output_pair [figures $pmos $length $density $side $source]
    set sink [figures $nmos [dict get $load l] $loadDensity $side $vcm]
    set sinkDiode [figures $nmos [dict get $load l] $loadDensity $side $diode]
    set step [expr {$vcm - $diode}]

    set gm [dict get $input gm]
    set loss [expr {[dict get $output_pair gds] + [dict get $sink gds]}]
    set open [expr {$gm / $loss}]
    set gain [expr {$open / (1.0 + $open)}]

    # Systematic offset: the output sink and the pair side that drives the
    # output sit at VCM, their mirror partners at the diode voltage.
    set lambda [expr {([dict get $sink gds] + [dict get $sinkDiode gds]) / (2.0 * $side)
        + ([dict get $input gds] + [dict get $output_pair gds]) / (2.0 * $side)}]
    set offset [expr {-1000.0 * $lambda * $step * $side / [dict get $output_pair gm]}]

    # mirror pole, from the diode's gm over both gates
    set pole [expr {[dict get $sinkDiode gm] * 1e-6 / (2.0 * [dict get $sinkDiode cgg] * 1e-15)}]

    dict create gm_us $gm gain $gain loss_us $loss pole_rad_s $pole cgg_ff [dict get $output_pair cgg] \
        offset_mv $offset tail_v $tail diode_v $diode
}

# Square the W+ response at one frequency. The pair's half that reaches
# the output through the mirror falls off at the mirror pole, both in the
# input and in the feedback path, and the output's gate sees a source that
# moves by half its swing.
proc cisizer::cells::bobuf::response {gm_us loss_us pole farads omega} {
    set gm [expr {$gm_us * 1e-6}]
    set loss [expr {$loss_us * 1e-6}]
    set scale [expr {$pole * $pole + $omega * $omega}]
    set real [expr {$gm / 2.0 * (1.0 + $pole * $pole / $scale)}]
    set imaginary [expr {-$gm / 2.0 * $pole * $omega / $scale}]
    set denominatorReal [expr {$real + $loss}]
    set denominatorImaginary [expr {$imaginary + $omega * $farads}]
    expr {($real * $real + $imaginary * $imaginary)
        / ($denominatorReal * $denominatorReal + $denominatorImaginary * $denominatorImaginary)}
}

# Find the -3 dB frequency in Hz by bisection
proc cisizer::cells::bobuf::corner_frequency {gm_us loss_us pole farads} {
    set target [expr {[response $gm_us $loss_us $pole $farads 0.0] / 2.0}]
    set low [expr {log(2.0 * acos(-1) * 1e3)}]
    set high [expr {log(2.0 * acos(-1) * 1e11)}]
    if {[response $gm_us $loss_us $pole $farads [expr {exp($high)}]] > $target} {
        fail "the buffer response does not fall by 3 dB below 100 GHz"
    }
    if {[response $gm_us $loss_us $pole $farads [expr {exp($low)}]] <= $target} {
        fail "the buffer response falls by 3 dB below 1 kHz"
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[response $gm_us $loss_us $pole $farads [expr {exp($middle)}]] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(($low + $high) / 2.0) / (2.0 * acos(-1))}
}

# W- model

# Read a device group's gm, gds and cgg from a table at its drawn size. A
# length past the swept range is read at the nearest swept length, which
# only the mirror at L = 10 um needs, and its cgg is scaled by the drawn
# over the read length.
proc cisizer::cells::bobuf::device_figures {tables devices names current vds {vsb 0}} {
    set table [dict get $tables [dict get $devices [lindex $names 0] type]]
    lassign [operating::aspect $devices $names] width drawn
    set length [operating::onto [dict get $table lengths] $drawn]
    set vds [operating::onto [dict get $table vdss] $vds]
    set vsb [operating::onto [dict get $table vsbs] $vsb]
    set vgs [gmid::vgs_at_density $table $length $vsb [expr {$current / $width}] $vds]
    dict create vgs $vgs \
        gm [expr {[gmid::lookup $table gm_id_1_v $length $vsb $vgs $vds] * $current}] \
        gds [expr {[gmid::lookup $table gds_id_1_v $length $vsb $vgs $vds] * $current}] \
        cgg [expr {[gmid::lookup $table cgg_w_ff_um $length $vsb $vgs $vds] * $width * $drawn / $length}]
}

# Build the W- model at one corner from its tables: the pairs' gm with
# the tail node and the filtered mirror, the high-impedance node N with GF,
# and the output follower. Conductances are in uS, capacitances in fF.
proc cisizer::cells::bobuf::wn_model {spec tables devices unit vdd} {
    variable node_ff_um
    set vcm [dict get $spec vcm_v]
    set tail [expr {$unit * [dict get $devices MPT2 ng]}]
    set side [expr {$tail / 2.0}]
    set shift [expr {$unit * [dict get $devices MPS ng]}]
    set output [expr {$unit * [dict get $devices MPT4 ng]}]
    set pmos [dict get $tables pmos]
    set nmos [dict get $tables nmos]

    # node voltages with IN at VCM
    set source [operating::diode $pmos $devices {M8A M8B} $side]
    set top [expr {$vcm + $source}]
    set node [operating::diode $pmos $devices {MSH} $shift]
    set diode [operating::diode $nmos $devices {M9A M9B} $tail]
    set gate [expr {$vcm - [operating::diode $pmos $devices {M11A M11B} $output]}]

    # devices
    set feedback [device_figures $tables $devices {M8A M8B} $side [expr {$top - $node}]]
    set input [device_figures $tables $devices {M6A M6B} $side [expr {$top - $node}]]
    set grounded [device_figures $tables $devices {M7A M7B} $side [expr {$top - $diode}]]
    set sink [device_figures $tables $devices {M10A M10B} $tail $node]
    set source [device_figures $tables $devices {MPS} $shift [expr {$vdd - $node}]]
    set bleed [device_figures $tables $devices {MNS} $shift $gate]
    set cascode [device_figures $tables $devices {MSH} $shift [expr {$node - $gate}]]
    set follower [device_figures $tables $devices {M11A M11B} $output $vcm]
    set feed [device_figures $tables $devices {MPT4} $output [expr {$vdd - $vcm}]]

    # drain junctions on a node
    set junction [lmap names {{M10A M10B M6A M6B M8A M8B MPS MNS MSH} {MPT3} {MPT4 M11A M11B}} {
        set width 0.0
        foreach name $names {
            set width [expr {$width + [dict get $devices $name w]}]
        }
        expr {$node_ff_um * $width}
    }]
    lassign $junction atNode atTail atOutput

    # filter in front of the mirror's output gate
    set ohms 0.0
    dict for {name entry} $devices {
        if {[dict get $entry type] eq "rppd"} {
            set ohms [expr {$ohms + [kit::rppd_ohms [dict get $spec kit] [dict get $entry w] [dict get $entry l]]}]
        }
    }
    set diodeDevice [device_figures $tables $devices {M9A M9B} $tail $diode]

    # N and GF, which CS joins above a few MHz
    set n_conductance [expr {[dict get $sink gds] + [dict get $feedback gds] + [dict get $input gds] + [dict get $source gds]}]
    set g1 [expr {[dict get $bleed gds] + $n_conductance * [dict get $cascode gds] / [dict get $cascode gm]}]
    set c1 [expr {$atNode + 2.0 / 3.0 * [dict get $cascode cgg]}]

    # systematic offset: N sits above D2, so M10 sinks more and the sides at N give less
    set excess [expr {([dict get $sink gds] + 2.0 * [dict get $feedback gds]) * ($node - $diode)}]
    set offset [expr {-1000.0 * $excess / [dict get $feedback gm]}]

    set model [dict create gm_us [dict get $feedback gm] mirror_us [dict get $diodeDevice gm] \
        diode_ff [dict get $diodeDevice cgg] gate_ff [dict get $sink cgg] filter_ohm $ohms \
        tail_ff [expr {$atTail + 2.0 / 3.0 * [dict get $grounded cgg]}] \
        g1_us $g1 c1_ff $c1 coupling_ff [dict get $follower cgg] follower_us [dict get $follower gm] \
        output_us [expr {[dict get $follower gds] + [dict get $feed gds]}] \
        inner_ff [expr {$atOutput + 0.5 * [dict get $feedback cgg]}]]
    dict create model $model gm_us [dict get $feedback gm] gain [expr {-[wn_gain $model 0.0 0.0]}] \
        cgg_ff [dict get $input cgg] offset_mv $offset node_v $node diode_v $diode gate_v $gate
}

# complex numbers as {real imaginary}
proc cisizer::cells::bobuf::complex_plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cisizer::cells::bobuf::complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cisizer::cells::bobuf::complex_over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {double($br * $br + $bi * $bi)}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

# Return the W- drive and output admittance in siemens at one frequency,
# with load_f on WN. The output is -drive / admittance times V(IN), plus
# any current pushed into WN over the admittance.
proc cisizer::cells::bobuf::wn_terms {model omega load_f} {
    set gm [expr {[dict get $model gm_us] * 1e-6}]
    set tail [expr {[dict get $model tail_ff] * 1e-15}]
    set coupling [list 0.0 [expr {$omega * [dict get $model coupling_ff] * 1e-15}]]

    # mirror path: D2 under the diode, its gate cap and the filter into the
    # output gate
    set mirror_gm [expr {[dict get $model mirror_us] * 1e-6}]
    set gate [expr {[dict get $model gate_ff] * 1e-15}]
    set filter [list 1.0 [expr {$omega * [dict get $model filter_ohm] * $gate}]]
    set branch [complex_over [list 0.0 [expr {$omega * $gate}]] $filter]
    set diode [complex_plus [list $mirror_gm [expr {$omega * [dict get $model diode_ff] * 1e-15}]] $branch]
    set mirror [complex_over [list $mirror_gm 0.0] [complex_times $diode $filter]]

    # pairs: the tail node steers current from the VCM side into the side at N
    set tailTerm [list [expr {2.0 * $gm}] [expr {$omega * $tail}]]
    set sum [complex_plus [list $gm [expr {$omega * $tail}]] [complex_times [list $gm 0.0] $mirror]]
    set pairs [complex_over [complex_times [list $gm 0.0] $sum] $tailTerm]

    # N and GF, then the follower
    set node [list [expr {[dict get $model g1_us] * 1e-6}] \
        [expr {$omega * ([dict get $model c1_ff] + [dict get $model coupling_ff]) * 1e-15}]]
    set follower [complex_plus [list [expr {[dict get $model follower_us] * 1e-6}] 0.0] $coupling]
    set drive [complex_over [complex_times $follower $pairs] $node]
    set own [list [expr {([dict get $model follower_us] + [dict get $model output_us]) * 1e-6}] \
        [expr {$omega * (([dict get $model coupling_ff] + [dict get $model inner_ff]) * 1e-15 + $load_f)}]]
    set back [complex_over [complex_times $follower [list [lindex $pairs 0] [expr {[lindex $pairs 1] - [lindex $coupling 1]}]]] $node]
    list $drive [complex_plus $own $back]
}

# Return the W- gain magnitude V(WN) / V(IN) at one frequency
proc cisizer::cells::bobuf::wn_gain {model omega load_f} {
    lassign [wn_terms $model $omega $load_f] drive admittance
    lassign [complex_over $drive $admittance] real imaginary
    expr {sqrt($real * $real + $imaginary * $imaginary)}
}

# Find the W- -3 dB frequency in Hz by bisection
proc cisizer::cells::bobuf::wn_corner_frequency {model load_f} {
    set target [expr {[wn_gain $model 0.0 $load_f] / sqrt(2.0)}]
    set low [expr {log(2.0 * acos(-1) * 1e3)}]
    set high [expr {log(2.0 * acos(-1) * 1e11)}]
    if {[wn_gain $model [expr {exp($high)}] $load_f] > $target} {
        fail "the W- response does not fall by 3 dB below 100 GHz"
    }
    if {[wn_gain $model [expr {exp($low)}] $load_f] <= $target} {
        fail "the W- response falls by 3 dB below 1 kHz"
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[wn_gain $model [expr {exp($middle)}] $load_f] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(($low + $high) / 2.0) / (2.0 * acos(-1))}
}

# Predict every figure at tt
proc cisizer::cells::bobuf::predict {spec sized} {
    set inputs [dict get $sized inputs]
    set wp [stage $inputs $spec $sized wp]
    set vdd [dict get $spec vdd_v]
    set wn [wn_model $spec [dict get $inputs tables] [dict get $sized devices] [dict get $spec buffer unit_ua] $vdd]

    # bandwidth into each load
    set bandwidths {}
    dict for {name entry} [dict get $spec buffer bandwidths] {
        set load [expr {[dict get $entry load_pf] * 1e-12}]
        if {[string match wp* $name]} {
            set farads [expr {$load + [dict get $wp cgg_ff] * 0.5e-15}]
            dict set bandwidths $name [expr {[corner_frequency [dict get $wp gm_us] [dict get $wp loss_us] \
                [dict get $wp pole_rad_s] $farads] / 1e6}]
        } else {
            dict set bandwidths $name [expr {[wn_corner_frequency [dict get $wn model] $load] / 1e6}]
        }
    }
    set supply [supply $spec [dict get $sized units]]
    dict create corner tt sizing_corner [dict get $sized corner] \
        gain_wp [dict get $wp gain] gain_wn [dict get $wn gain] \
        gm_wp_us [dict get $wp gm_us] gm_wn_us [dict get $wn gm_us] \
        bw_mhz $bandwidths \
        offset_wp_mv [dict get $wp offset_mv] offset_wn_mv [dict get $wn offset_mv] \
        supply_ua [dict create total [dict get $supply total] branches [dict get $supply branches]]
}

# headroom

# Find the margins at one corner. Each tail is taken with its whole current
# in one side under the pair's highest lower gate (VCM + swing for the
# follower, VCM for the W- pairs, whose other gate is VCM), the W+ input side at the lowest
# input, the W- sides that drive D2 with IN at VCM, the input side M6 over
# N at the lowest input, and the devices on N, GF and WN at the output's
# lowest or highest level.
proc cisizer::cells::bobuf::margins {spec tables devices current vdd} {
    variable margin_v
    variable swing_v
    set vcm [dict get $spec vcm_v]
    set pmos [dict get $tables pmos]
    set nmos [dict get $tables nmos]
    set rows {}
    foreach {tail pair diode mirrors gate top} [list MPT1 {M1A M1B} {M3A M3B} 1 [expr {$vcm - $swing_v}] [expr {$vcm + $swing_v}] \
            MPT2 {M5A M5B} {M9A M9B} 2 $vcm $vcm MPT3 {M7A M7B} {M9A M9B} 2 $vcm $vcm] {
        set side [expr {$current * [dict get $devices $tail ng] / 2.0}]
        set full [expr {2.0 * $side}]

        # tail, under the lower gate of its pair with the whole current
        set node [expr {$top + [operating::diode $pmos $devices $pair $full]}]
        lappend rows [margin_row $pmos $devices $tail $full 0 [expr {$vdd - $node}]]

        # pair side over its mirror diode
        set drain [operating::diode $nmos $devices $diode [expr {$mirrors * $side}]]
        set vds [expr {$gate + [operating::diode $pmos $devices $pair $side] - $drain}]
        lappend rows [margin_row $pmos $devices [lindex $pair 0] $side 0 $vds {*}$pair]
    }

    # W- input side over N, with the whole tail at the lowest input
    set full [expr {$current * [dict get $devices MPT2 ng]}]
    set shift [expr {$current * [dict get $devices MPS ng]}]
    set output [expr {$current * [dict get $devices MPT4 ng]}]
    set node [operating::diode $pmos $devices {MSH} $shift]
    set low [expr {$vcm - $swing_v}]
    set vds [expr {$low + [operating::diode $pmos $devices {M6A M6B} $full] - $node}]
    lappend rows [margin_row $pmos $devices M6A $full 0 $vds M6A M6B]

    # devices on N, GF and WN
    lappend rows [margin_row $nmos $devices M10A [expr {$full / 2.0}] 0 $node M10A]
    lappend rows [margin_row $pmos $devices MPS $shift 0 [expr {$vdd - $node}]]
    set gate [expr {$low - [operating::diode $pmos $devices {M11A M11B} $output]}]
    lappend rows [margin_row $nmos $devices MNS $shift 0 $gate]
    lappend rows [margin_row $pmos $devices MPT4 $output 0 [expr {$vdd - $vcm - $swing_v}]]
    return $rows
}

# Build one margin row of a device group
proc cisizer::cells::bobuf::margin_row {table devices device current vsb vds args} {
    variable margin_v
    set names [expr {[llength $args] ? $args : [list $device]}]
    lassign [operating::bias_of $table $devices $names $current $vsb $vds] - vdsat
    dict create device $device vds $vds vdsat $vdsat \
        need [expr {$vdsat + $margin_v}] margin [expr {$vds - $vdsat - $margin_v}]
}

# Find the W- input range, the input step at which a W- pair steers its
# whole tail in the square law, W/L = 2 I_T / (µCox V²) read for V, with
# the µCox of each corner. The least over the corners is kept. Real pairs
# in moderate inversion steer more gradually, so the figure is low.
proc cisizer::cells::bobuf::linear_swing {spec dir devices} {
    set unit [dict get $spec buffer unit_ua]
    set tail [expr {$unit * [dict get $devices MPT2 ng]}]
    set inputs [size::inputs $spec $dir]
    set device [dict get $spec devices [dict get $devices M6A type]]
    lassign [operating::aspect $devices {M6A M6B}] width length
    set least ""
    foreach corner [dict keys [dict get $spec corners]] {
        if {![dict exists $inputs process devices $device $corner ucox_ua_v2]} {
            fail "the process file has no µCox of $device at $corner"
        }
        set ucox [dict get $inputs process devices $device $corner ucox_ua_v2]
        set swing [expr {sqrt(2.0 * $tail / ($ucox * $width / $length))}]
        if {$least eq "" || $swing < [dict get $least swing_v]} {
            set least [dict create swing_v $swing corner $corner]
        }
    }
    return $least
}

# Check V_DS at every corner
proc cisizer::cells::bobuf::operating_check {spec dir devices} {
    variable swing_v
    set unit [dict get $spec buffer unit_ua]
    set rows [operating::sweep $spec [size::corner_tables $spec $dir] $devices [dict create 0 $unit] \
        [namespace which margins]]
    puts [format "size: the three tightest devices over every corner, IN at VCM +- %.1f V" $swing_v]
    foreach row [operating::tightest $rows 3] {
        puts [format "size:   %-5s %-7s V_DS %.3f V  V_DS,sat %.3f V  needs %.3f V  margin %+.3f V" \
            [dict get $row device] [dict get $row corner] [dict get $row vds] \
            [dict get $row vdsat] [dict get $row need] [dict get $row margin]]
    }
    set miss [operating::first_miss $rows]
    if {[llength $miss]} {
        fail [format "size: %s at %s: V_DS %.3f V is under the %.3f V it needs with IN at VCM +- %.1f V (V_DS,sat %.3f V plus the margin); no sizes written" \
            [dict get $miss device] [dict get $miss corner] [dict get $miss vds] [dict get $miss need] \
            $swing_v [dict get $miss vdsat]]
    }
    return $rows
}

# Size the buffer and predict its figures
proc cisizer::cells::bobuf::size {spec dir} {
    variable pair
    set sized [cell $spec $dir]
    set devices [dict get $sized devices]
    set corner [dict get $sized corner]
    set entry [dict get $sized transconductors follower]
    puts [format "size: W+ pair gm %6.1f uS at %s: W %7.3f um in square law, x %.3f from the table, %7.3f um, %5.2f uA per side" \
        [expr {[dict get $pair gm_id] * [dict get $sized sides wp]}] $corner [dict get $entry square] \
        [dict get $entry correction] [dict get $entry w] [dict get $sized sides wp]]
    puts [format "size: W+ tail %d units, gm target %.1f uS" [dict get $sized units wp] [dict get $sized targets wp]]
    set steered [dict get $sized transconductors feedback]
    puts [format "size: W- pairs W/L %.3f (W %.3f um at L %g um): %d-unit tails steer fully at %.3f V with µCox %.2f uA/V2 at %s" \
        [dict get $steered aspect] [dict get $steered w] [dict get $steered l] [dict get $sized units wn] \
        [dict get $steered steer_v] [dict get $steered ucox] [dict get $steered corner]]
    set output [dict get $sized output]
    puts [format "size: W- follower gm %.1f uS at gm/ID %.2f at %s: %d units, %.2f uA, %.3f uA/um" \
        [dict get $output gm_us] [dict get $output gm_id] $corner [dict get $output units] \
        [dict get $output current_ua] [dict get $output density]]
    set predictions [predict $spec $sized]
    puts "size: supply of the buffer, the sum of its branch currents at any corner, IBUF excluded"
    foreach {name value} [dict get $predictions supply_ua branches] {
        puts [format "size:   %-40s %7.2f uA" $name $value]
    }
    puts [format "size:   %-40s %7.2f uA" total [dict get $predictions supply_ua total]]
    operating_check $spec $dir $devices
    set swing [linear_swing $spec $dir $devices]
    dict set predictions swing_wn_v [dict get $swing swing_v]
    puts [format "size: W- pairs steer fully at %.3f V in the square law (at %s)" \
        [dict get $swing swing_v] [dict get $swing corner]]
    puts [format "size: tt: W+ gain %.4f, gm %.1f uS; W- gain %.4f, gm %.1f uS; offsets %.2f and %.2f mV" \
        [dict get $predictions gain_wp] [dict get $predictions gm_wp_us] [dict get $predictions gain_wn] \
        [dict get $predictions gm_wn_us] [dict get $predictions offset_wp_mv] [dict get $predictions offset_wn_mv]]
    dict for {name mhz} [dict get $predictions bw_mhz] {
        puts [format "size: tt: bandwidth %s %.2f MHz" $name $mhz]
    }
    dict create devices $devices predictions $predictions
}

# table checks

proc cisizer::cells::bobuf::check_tables {spec file dir} {
    variable pair
    variable tail
    variable reference
    set buffer [dict get $spec buffer]

    # IBUF in an even count of units
    set legs [expr {[dict get $buffer ibuf_ua] / [dict get $buffer unit_ua]}]
    if {abs($legs - round($legs)) > 1e-6 || round($legs) < 2 || int(round($legs)) % 2} {
        spec::fail $file buffer.ibuf_ua "expected an even number of units of buffer.unit_ua ([dict get $buffer unit_ua] uA), got [dict get $buffer ibuf_ua] uA"
    }

    # both outputs have a bandwidth
    set outputs {}
    foreach name [dict keys [dict get $buffer bandwidths]] {
        if {![regexp {^(wp|wn)(_\w+)?$} $name -> output]} {
            spec::fail $file buffer.bandwidths.$name "expected a name that starts with wp or wn, alone or followed by _ and a word, for the output it loads"
        }
        lappend outputs $output
    }
    foreach output {wp wn} {
        if {$output ni $outputs} {
            spec::fail $file buffer.bandwidths "expected a bandwidth of output $output, got none"
        }
    }

    # every gm/ID reachable at the sizing corner
    if {[catch {sizing_corner $spec} corner]} {
        spec::fail $file corners $corner
    }
    foreach {name role} [list pair $pair tail $tail reference $reference] {
        set path [file join $dir [dict get $spec devices [dict get $role type]]_$corner.tbl]
        if {![file isfile $path]} {
            spec::fail $file corners.$corner "expected the table $path, got no such file"
        }
        if {[catch {gmid::at_gm_id [gmid::load $path] id_w_ua_um [dict get $role l] 0 [dict get $role gm_id]} message]} {
            spec::fail $file buffer "the $name gm/ID [dict get $role gm_id] at $corner: $message"
        }
    }
}

# benches

# List the benches and the figures each prints
proc cisizer::cells::bobuf::benches {} {
    variable decks
    cells::printed $decks
}

# Build the buffer instance line
proc cisizer::cells::bobuf::instance_line {ports supply} {
    variable nets
    cells::instance_line bobuf $nets $ports $supply
}

# Fill in every deck
proc cisizer::cells::bobuf::decks {spec ports} {
    variable decks
    set texts {}
    dict for {name deck} $decks {
        set values [list \
            @VCM@ [format %g [dict get $spec vcm_v]] \
            @IBUF@ [bench::microamps [dict get $spec buffer ibuf_ua]] \
            @BUFFER@ [instance_line $ports [dict get $deck supply]]]
        dict set texts $name [dict create title [dict get $deck title] \
            text [string map $values [dict get $deck text]]]
    }
    return $texts
}

# prediction check

# Sum gm over a pair
proc cisizer::cells::bobuf::gm_expression {spec devices output} {
    variable probed
    set terms {}
    foreach name [dict get $probed $output] {
        if {![dict exists $devices $name]} {
            return -code error "the sizes have no device $name of the $output pair"
        }
        lappend terms "@n.x1.x[string tolower $name].n[dict get $spec devices [dict get $devices $name type]]\[gm\]"
    }
    return "([join $terms { + }]) * 1e6"
}

# Probe both pairs
proc cisizer::cells::bobuf::gm_probes {spec devices} {
    list "op" \
        "let gm_wp_us = [gm_expression $spec $devices wp]" \
        "let gm_wn_us = [gm_expression $spec $devices wn]" \
        "print gm_wp_us" \
        "print gm_wn_us"
}

# List the check's runs
proc cisizer::cells::bobuf::check_runs {spec devices} {
    set corner [check::typical $spec]
    set supplyCorner [check::highest_supply $spec]
    set runs [dict create gain [dict create bench gain corner $corner \
        title "cisizer check: bobuf_gain at $corner" \
        parameters {} probes [gm_probes $spec $devices] printed {wp wn gm_wp_us gm_wn_us}]]
    dict for {name entry} [dict get $spec buffer bandwidths] {
        set output [string range $name 0 1]
        set load [format %g [dict get $entry load_pf]]
        dict set runs bw_$name [dict create bench bw corner $corner \
            title "cisizer check: bobuf_bw at $corner, $load pF" \
            parameters [list cload ${load}p] probes {} printed [list ${output}_mhz]]
    }
    dict set runs offset [dict create bench offset corner $corner \
        title "cisizer check: bobuf_offset at $corner" parameters {} probes {} printed {wp_mv wn_mv}]
    dict set runs supply [dict create bench supply corner $supplyCorner \
        title "cisizer check: bobuf_supply at $supplyCorner" parameters {} probes {} printed {idd_ua}]
    return $runs
}

# Gather the figures of the runs
proc cisizer::cells::bobuf::results {spec figures} {
    set gain [dict get $figures gain]
    set results [dict create corner [check::typical $spec] \
        gain_wp [dict get $gain wp] gain_wn [dict get $gain wn] \
        gm_wp_us [dict get $gain gm_wp_us] gm_wn_us [dict get $gain gm_wn_us]]
    set bandwidths {}
    dict for {name entry} [dict get $spec buffer bandwidths] {
        set output [string range $name 0 1]
        dict set bandwidths $name [dict create load_pf [dict get $entry load_pf] \
            mhz [dict get $figures bw_$name ${output}_mhz]]
    }
    dict set results bw $bandwidths
    dict set results offset_wp_mv [dict get $figures offset wp_mv]
    dict set results offset_wn_mv [dict get $figures offset wn_mv]
    dict set results supply [dict create corner [check::highest_supply $spec] \
        ua [dict get $figures supply idd_ua]]
    return $results
}

proc cisizer::cells::bobuf::number {path value} {
    if {![datafile::is_number $value]} {
        return -code error "$path: expected a number, got '$value'"
    }
}

proc cisizer::cells::bobuf::value_of {entry args} {
    if {[catch {dict get $entry {*}$args} value]} {
        return ""
    }
    return $value
}

# Check the predictions
proc cisizer::cells::bobuf::verify_predictions {spec predictions} {
    if {[catch {dict size $predictions}]} {
        return -code error "not a list of keys and values"
    }
    foreach key {gain_wp gain_wn gm_wp_us gm_wn_us offset_wp_mv offset_wn_mv} {
        number $key [value_of $predictions $key]
    }
    set positive [list gm_wp_us [dict get $predictions gm_wp_us] gm_wn_us [dict get $predictions gm_wn_us]]
    foreach name [dict keys [dict get $spec buffer bandwidths]] {
        lappend positive bw_mhz.$name [value_of $predictions bw_mhz $name]
    }
    lappend positive supply_ua.total [value_of $predictions supply_ua total]
    foreach {key value} $positive {
        number $key $value
        if {$value <= 0} {
            return -code error "$key: expected a number above 0, got '$value'"
        }
    }
    return $predictions
}

# Check the results of the datasheet
proc cisizer::cells::bobuf::verify_results {results} {
    if {[catch {dict size $results}]} {
        return -code error "not a list of keys and values"
    }
    if {[value_of $results corner] eq ""} {
        return -code error "corner: missing"
    }
    foreach key {gain_wp gain_wn gm_wp_us gm_wn_us offset_wp_mv offset_wn_mv} {
        number $key [value_of $results $key]
    }
    set bandwidths [value_of $results bw]
    if {[catch {dict size $bandwidths} count] || $count == 0} {
        return -code error "bw: no bandwidth"
    }
    dict for {name entry} $bandwidths {
        number bw.$name.load_pf [value_of $entry load_pf]
        number bw.$name.mhz [value_of $entry mhz]
    }
    if {[value_of $results supply corner] eq ""} {
        return -code error "supply.corner: missing"
    }
    number supply.ua [value_of $results supply ua]
    return $results
}

# Name the condition of a bandwidth
proc cisizer::cells::bobuf::load_text {name load} {
    return "[expr {[string match wp* $name] ? "W+" : "W-"}] [format %g $load] pF"
}

# Pair every prediction with its simulated figure
proc cisizer::cells::bobuf::compare {predictions results} {
    set corner [dict get $results corner]
    set rows {}
    lappend rows [list gain_wp $corner [dict get $predictions gain_wp] [dict get $results gain_wp]]
    lappend rows [list gain_wn $corner [dict get $predictions gain_wn] [dict get $results gain_wn]]
    lappend rows [list gm_us W+ [dict get $predictions gm_wp_us] [dict get $results gm_wp_us]]
    lappend rows [list gm_us W- [dict get $predictions gm_wn_us] [dict get $results gm_wn_us]]
    dict for {name entry} [dict get $results bw] {
        lappend rows [list bw_mhz [load_text $name [dict get $entry load_pf]] \
            [dict get $predictions bw_mhz $name] [dict get $entry mhz]]
    }
    if {[dict exists $results supply]} {
        lappend rows [list supply_ua [dict get $results supply corner] \
            [dict get $predictions supply_ua total] [dict get $results supply ua]]
    }
    return $rows
}

proc cisizer::cells::bobuf::limits {} {
    variable limits
    return $limits
}

# datasheet

proc cisizer::cells::bobuf::shown {} {
    variable shown
    return $shown
}

proc cisizer::cells::bobuf::unpredicted {} {
    variable unpredicted
    return $unpredicted
}

# Build the prediction rows
proc cisizer::cells::bobuf::datasheet_rows {predictions results signoff} {
    set corner [dict get $results corner]
    set rows {}
    foreach {label predicted simulated row} [list \
            "W+ gain" [dict get $predictions gain_wp] [dict get $results gain_wp] gain_wp \
            "W- gain" [dict get $predictions gain_wn] [dict get $results gain_wn] gain_wn \
            "W+ pair gm (uS)" [dict get $predictions gm_wp_us] [dict get $results gm_wp_us] "" \
            "W- feedback pair gm (uS)" [dict get $predictions gm_wn_us] [dict get $results gm_wn_us] "" \
            "W+ offset from VCM (mV)" [dict get $predictions offset_wp_mv] [dict get $results offset_wp_mv] offset_wp \
            "W- offset from VCM (mV)" [dict get $predictions offset_wn_mv] [dict get $results offset_wn_mv] offset_wn] {
        set cells [list $label $corner [report::value $predicted] [report::value $simulated] \
            [report::error_text $predicted $simulated]]
        if {$signoff ne ""} {
            lappend cells {*}[report::extracted_cells $signoff $row]
        }
        lappend rows $cells
    }
    dict for {name entry} [dict get $results bw] {
        set predicted [dict get $predictions bw_mhz $name]
        set cells [list "-3 dB bandwidth (MHz)" "[load_text $name [dict get $entry load_pf]], $corner" \
            [report::value $predicted] [report::value [dict get $entry mhz]] \
            [report::error_text $predicted [dict get $entry mhz]]]
        if {$signoff ne ""} {
            set row [expr {[dict exists $signoff rows bw_$name] ? "bw_$name" : ""}]
            lappend cells {*}[report::extracted_cells $signoff $row]
        }
        lappend rows $cells
    }
    set predicted [dict get $predictions supply_ua total]
    set supply [dict get $results supply]
    set cells [list "supply current (uA)" [dict get $supply corner] [report::value $predicted] \
        [report::value [dict get $supply ua]] [report::error_text $predicted [dict get $supply ua]]]
    if {$signoff ne ""} {
        lappend cells {*}[report::extracted_cells $signoff supply]
    }
    lappend rows $cells
    return $rows
}

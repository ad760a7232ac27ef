# Core operating point at every corner

namespace eval cisizer::operating {
    namespace path ::cisizer

    # V_DS margin over V_DS,sat
    variable margin_v 0.05

    # headroom row floor and devices
    variable headroom_v 0.3
    variable headroom_devices {MPS MNS M3 M4 MNXC MPXC}

    # fixed-point passes per node
    variable passes 6
}

# Clamp a bias onto the swept grid. A bias beyond the grid is read at its
# edge, because the figures change little there and the margins are
# judged on the node voltages, not on the table.
proc cisizer::operating::onto {grid value} {
    expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}
}

# Find V_GS and V_DS,sat
proc cisizer::operating::bias_of {table devices names current vsb vds} {
    lassign [predict::aspect $devices $names] width length
    set vsb [onto [dict get $table vsbs] $vsb]
    set vds [onto [dict get $table vdss] $vds]
    set vgs [gmid::vgs_at_density $table $length $vsb [expr {$current / $width}] $vds]
    list $vgs [gmid::lookup $table vdsat_v $length $vsb $vgs $vds]
}

# Solve the diode V_GS
proc cisizer::operating::diode {table devices names current {vsb 0}} {
    variable passes
    set vgs [lindex [bias_of $table $devices $names $current $vsb 1.0] 0]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set vgs [lindex [bias_of $table $devices $names $current $vsb $vgs] 0]
    }
    return $vgs
}

# Solve the source node of a follower, with sign +1 for a PMOS and -1 for
# an NMOS. The body must sit at VDD or VSS, because V_SB is taken from the
# source alone.
proc cisizer::operating::follower {table devices names current gate sign vdd drain} {
    variable passes
    set source $gate
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$sign > 0} {
            set vsb [expr {$vdd - $source}]
            set vds [expr {$source - $drain}]
        } else {
            set vsb $source
            set vds [expr {$drain - $source}]
        }
        set vgs [lindex [bias_of $table $devices $names $current $vsb $vds] 0]
        set source [expr {$gate + $sign * $vgs}]
    }
    return $source
}

# Solve the core node voltages
proc cisizer::operating::nodes {spec tables devices current vdd} {
    set vcm [dict get $spec vcm_v]
    set stand [dict get $spec i_s_ua]
    set mirror [expr {$current + $stand}]
    set nmos [dict get $tables nmos]
    set pmos [dict get $tables pmos]

    # I0 reference and PB leg
    set IBG [diode $nmos $devices MNB $current]
    set IB [expr {$IBG + [diode $nmos $devices MNBC $current $IBG]}]
    set PB [expr {$vdd - [diode $pmos $devices MPB $current]}]
    set NP [follower $nmos $devices MNPC $current $IB -1 $vdd $PB]

    # Y branch
    set G1 [expr {$vcm + [diode $nmos $devices {M1A M1B} $current $vcm]}]
    set G2 [expr {$vcm - [diode $pmos $devices {M2A M2B} $current]}]

    # mirror inputs
    set PD [expr {$vdd - [diode $pmos $devices {MPXIA MPXIB} $mirror]}]
    set ND [diode $nmos $devices {MNXIA MNXIB} $mirror]

    # cascode stacks and sources
    set eighth [expr {$mirror / 8.0}]
    set PB1 [expr {$vdd - [diode $pmos $devices MPC1 $eighth]}]
    set VBP [expr {$PB1 - [diode $pmos $devices MPC2 $eighth [expr {$vdd - $PB1}]]}]
    set PC [follower $pmos $devices MPXC $mirror $VBP 1 $vdd $vcm]
    set NB1 [diode $nmos $devices MNC1 $eighth]
    set VBN [expr {$NB1 + [diode $nmos $devices MNC2 $eighth $NB1]}]
    set NC [follower $nmos $devices MNXC $mirror $VBN -1 $vdd $vcm]

    # standing current legs
    set ISG [diode $nmos $devices MNIR $stand]
    set IS [expr {$ISG + [diode $nmos $devices MNIRC $stand $ISG]}]
    set PI [expr {$vdd - [diode $pmos $devices MPIR [expr {$stand / 2.0}]]}]
    set NS [follower $nmos $devices MNISC $stand $IS -1 $vdd $PD]
    set NI [follower $nmos $devices MNIPC [expr {$stand / 2.0}] $IS -1 $vdd $PI]
    set PS [follower $pmos $devices MPISC $stand $VBP 1 $vdd $ND]

    dict create VDD $vdd VCM $vcm IBG $IBG IB $IB PB $PB NP $NP G1 $G1 G2 $G2 \
        PD $PD ND $ND PB1 $PB1 VBP $VBP PC $PC NB1 $NB1 VBN $VBN NC $NC \
        ISG $ISG IS $IS PI $PI NS $NS NI $NI PS $PS
}

# List the saturated non-diode devices
proc cisizer::operating::saturated {} {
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
proc cisizer::operating::margins {spec tables devices current vdd} {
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
        lassign [bias_of [dict get $tables $type] $devices [dict get $entry names] $drain_current $vsb $vds] vgs vdsat
        set need [expr {$vdsat + $margin_v}]
        if {$name in $headroom_devices} {
            set need [expr {max($need, $headroom_v)}]
        }
        lappend rows [dict create device $name vds $vds vdsat $vdsat need $need \
            margin [expr {$vds - $need}]]
    }
    return $rows
}

# Sweep corners and codes
proc cisizer::operating::sweep {spec cornerTables devices codes} {
    set rows {}
    dict for {corner tables} $cornerTables {
        set vdd [dict get $spec corners $corner vdd_v]
        dict for {code current} $codes {
            if {[catch {margins $spec $tables $devices $current $vdd} found]} {
                return -code error "operating point at $corner, code $code, I0 $current uA: $found"
            }
            foreach row $found {
                lappend rows [dict merge $row [dict create corner $corner code $code]]
            }
        }
    }
    return $rows
}

# Sort rows by margin
proc cisizer::operating::tightest {rows count} {
    set sorted [lsort -increasing -command [list apply {{a b} {
        expr {[dict get $a margin] < [dict get $b margin] ? -1 :
              [dict get $a margin] > [dict get $b margin] ? 1 : 0}
    }}] $rows]
    lrange $sorted 0 [expr {$count - 1}]
}

proc cisizer::operating::row_line {row} {
    format "%-5s %-7s code %2d  V_DS %.3f V  V_DS,sat %.3f V  needs %.3f V  margin %+.3f V" \
        [dict get $row device] [dict get $row corner] [dict get $row code] [dict get $row vds] \
        [dict get $row vdsat] [dict get $row need] [dict get $row margin]
}

# Find the tightest miss
proc cisizer::operating::first_miss {rows} {
    foreach row [tightest $rows 1] {
        if {[dict get $row margin] < 0} {
            return $row
        }
    }
    return {}
}

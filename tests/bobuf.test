# Balanced buffer cell

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cisizer
cd $root
set cases [file join $root tests cases]
set scratch [file join $root build tests bobuf]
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
    puts "bobuf test: bin/cisizer [join $args]"
    flush stdout
    set status [catch {exec [info nameofexecutable] [file join $root bin cisizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# Replace the buffer block of the default specification
proc with_buffer {args} {
    global spec
    set changed $spec
    foreach {key value} $args {
        dict set changed buffer $key $value
    }
    return $changed
}

# Run the buffer's table check and return its message, or ok
proc tables_verdict {case} {
    if {[catch {cisizer::cells::bobuf::check_tables $case case.spec data/gmid} message]} {
        return $message
    }
    return ok
}

# Size the buffer once for the tests that read its devices
puts "bobuf test: sizing the buffer from spec/cccfoa.spec"
set sized [cisizer::cells::bobuf::cell $spec data/gmid]
set devices [dict get $sized devices]
set inputs [dict get $sized inputs]
set cornerTables [cisizer::size::corner_tables $spec data/gmid]

# gm targets, tail units and supply by hand
test bobuf-1.1 {the gm targets are 2 pi f C, with the larger of the W- rows} {
    set targets [cisizer::cells::bobuf::targets $spec]
    list [format %.2f [dict get $targets wp]] [format %.2f [dict get $targets wn]] \
        [format %.2f [expr {2 * $pi * 12 * 1}]] [format %.2f [expr {2 * $pi * 30 * 0.7}]]
} {75.40 131.95 75.40 131.95}

test bobuf-1.2 {the larger W- row wins whichever comes first, and a lower inductor row leaves the 1 pF row} {
    set reversed [with_buffer bandwidths {wn_inductor {mhz 30 load_pf 0.7} wn {mhz 12 load_pf 1} wp {mhz 12 load_pf 1}}]
    set lower [with_buffer bandwidths {wp {mhz 12 load_pf 1} wn {mhz 12 load_pf 1} wn_inductor {mhz 10 load_pf 0.7}}]
    list [format %.2f [dict get [cisizer::cells::bobuf::targets $reversed] wn]] \
        [format %.2f [dict get [cisizer::cells::bobuf::targets $lower] wn]]
} {131.95 75.40}

# At gm/ID 15 and 0.5 uA a unit, a tail unit gives 3.75 uS of gm.
test bobuf-1.3 {a gm of exactly 20 units takes 20, a hair above takes 21} {
    lmap gm [list 75.0 [expr {75.0 * (1 + 1e-6)}] 74.99 75.4 131.95 135.0 [expr {135.0 * (1 + 1e-6)}]] {
        cisizer::cells::bobuf::tail_units $gm 15 0.5
    }
} {20 21 20 21 36 36 37}

test bobuf-1.4 {the default design gets 21 W+ units, 16 units in each W- tail, 40 in the follower and 2 in the shift} {
    list [dict get $sized units] [dict get $sized sides]
} {{wp 21 wn 16 output 40 shift 2} {wp 5.25 wn 4.0}}

# By hand the supply is the PB diode's unit plus every tail, the W- tail
# twice: 0.5 + (21 + 2 x 16 + 2 + 40) x 0.5 = 48 uA.
test bobuf-1.5 {the supply adds up to the hand sum at two sets of units} {
    lmap units {{wp 21 wn 16 output 40 shift 2} {wp 20 wn 30 output 30 shift 4}} {
        format %.2f [dict get [cisizer::cells::bobuf::supply $spec $units] total]
    }
} {48.00 57.50}

test bobuf-1.6 {the supply lists its six branches} {
    dict get [cisizer::cells::bobuf::supply $spec {wp 21 wn 16 output 40 shift 2}] branches
} {{PB diode} 0.5 {W+ tail} 10.5 {W- input tail} 8.0 {W- feedback tail} 8.0 {W- level shift} 1.0 {W- output follower} 20.0}

# transconductor widths against the table
set table [dict get $cornerTables ss_hot pmos]
set ownMobility [cisizer::cells::bobuf::mobility $inputs $spec pmos ss_hot]
lassign [cisizer::gmid::at_gm_id $table id_w_ua_um 0.5 0 15] - tableDensity

test bobuf-1.7 {with the table's own uCox the width is the table width, I over the density} {
    set entry [cisizer::cells::bobuf::transconductor $inputs $spec ss_hot [dict get $cornerTables ss_hot] \
        pmos $ownMobility 78.75 5.25]
    list [near [dict get $entry w] [expr {5.25 / $tableDensity}] 1e-9] [near [dict get $entry w] 51.397 0.01]
} {1 1}

# Square law by hand: 78.75^2 x 0.5 / (2 x 18.61 x 5.25) = 15.868 um
test bobuf-1.8 {the square-law width is gm^2 L / (2 uCox I)} {
    set entry [cisizer::cells::bobuf::transconductor $inputs $spec ss_hot [dict get $cornerTables ss_hot] \
        pmos 18.61 78.75 5.25]
    list $ownMobility [format %.3f [dict get $entry square]]
} {18.61 15.868}

test bobuf-1.9 {with another uCox the width scales by the ratio of the uCox} {
    set own [dict get [cisizer::cells::bobuf::transconductor $inputs $spec ss_hot \
        [dict get $cornerTables ss_hot] pmos $ownMobility 78.75 5.25] w]
    lmap other {28.58 9.305 37.22} {
        set width [dict get [cisizer::cells::bobuf::transconductor $inputs $spec ss_hot \
            [dict get $cornerTables ss_hot] pmos $other 78.75 5.25] w]
        near [expr {$width / $own}] [expr {$ownMobility / $other}] 1e-9
    }
} {1 1 1}

test bobuf-1.10 {each pair half is half the transconductor width on the finger grid} {
    list [dict get $devices M1A w] [dict get $devices M1A ng] [dict get $devices M5A w] [dict get $devices M5A ng] \
        [near [expr {2 * [dict get $devices M1A w]}] 51.397 0.5] [near [expr {2 * [dict get $devices M8A w]}] 14.030 0.5]
} {25.65 3 7.0 1 1 1}

# W- pairs by hand: W/L = 2 x 8 / (39.11 x (0.9 x 0.3)^2) = 5.612, with the
# ff_cold µCox, the highest of the three corners
test bobuf-1.12 {the W- pairs steer fully at steer times the swing with the highest µCox} {
    set entry [cisizer::cells::bobuf::steered_pair $spec $inputs pmos 8.0]
    list [dict get $entry corner] [format %.3f [dict get $entry aspect]] [format %.3f [dict get $entry w]] \
        [format %.3f [dict get $entry steer_v]]
} {ff_cold 5.612 14.030 0.270}

# Make the process entries of one device at two corners, in a given order
proc two_corners {first second} {
    global inputs
    dict set inputs process devices sg13_hv_pmos [dict create {*}$first {*}$second]
    return $inputs
}

test bobuf-1.13 {the highest µCox is picked whichever corner comes first} {
    lmap order {{{a {ucox_ua_v2 30}} {b {ucox_ua_v2 40}}} {{b {ucox_ua_v2 40}} {a {ucox_ua_v2 30}}}} {
        dict get [cisizer::cells::bobuf::steered_pair $spec [two_corners {*}$order] pmos 8.0] corner
    }
} {b b}

test bobuf-1.14 {a device with no µCox in the process file fails} {
    set case $inputs
    dict set case process devices sg13_hv_pmos {}
    list [catch {cisizer::cells::bobuf::steered_pair $spec $case pmos 8.0} message] $message
} {1 {the process file has no µCox of sg13_hv_pmos}}

# W- follower: gm = 1.7 x 131.95 uS = 224.3 uS at the table's gm/ID of 11.37
# at 0.4 uA/um, 19.73 uA, which rounds up to 40 units of 0.5 uA
test bobuf-1.15 {the follower takes the units its gm needs, and a hair more gm takes one more} {
    set table [dict get $cornerTables ss_hot]
    set exact [cisizer::cells::bobuf::output_follower $table 131.946891 0.5]
    set gm_id [dict get $exact gm_id]
    set edge [expr {40 * 0.5 * $gm_id / 1.7}]
    list [format %.1f [dict get $exact gm_us]] [format %.2f $gm_id] [dict get $exact units] [dict get $exact halves] \
        [dict get [cisizer::cells::bobuf::output_follower $table $edge 0.5] units] \
        [dict get [cisizer::cells::bobuf::output_follower $table [expr {$edge * 1.000001}] 0.5] units]
} {224.3 11.37 40 {25.0 4} 40 41}

test bobuf-1.16 {a length past the table reads at its longest and scales cgg by the drawn length} {
    set table [dict get $cornerTables tt nmos]
    set long [cisizer::cells::bobuf::device_figures [dict get $cornerTables tt] $devices {M10A M10B} 8.0 1.0]
    set group [dict replace $devices M10A [dict replace [dict get $devices M10A] l 8] M10B [dict replace [dict get $devices M10B] l 8]]
    set short [cisizer::cells::bobuf::device_figures [dict get $cornerTables tt] $group {M10A M10B} 8.0 1.0]
    list [near [dict get $long cgg] [expr {[dict get $short cgg] * 10.0 / 8.0}] 1e-9] \
        [near [dict get $long gm] [dict get $short gm] 1e-9]
} {1 1}

# IBUF reference legs
proc reference_legs {ibuf} {
    global spec
    set case [with_buffer ibuf_ua $ibuf]
    set devices [dict get [cisizer::cells::bobuf::cell $case data/gmid] devices]
    set unit [dict get $devices MNB w]
    lmap name {MNRA MNRB} {
        list [dict get $devices $name ng] [expr {abs([dict get $devices $name w] - [dict get $devices $name ng] * $unit) < 1e-6}]
    }
}

test bobuf-1.11 {IBUF of 2, 3 and 1 uA is split into two reference devices of half the units each} -body {
    lmap ibuf {2 3 1} {
        puts "bobuf test: sizing the buffer with IBUF $ibuf uA"
        reference_legs $ibuf
    }
} -output * -match glob -result {{{2 1} {2 1}} {{3 1} {3 1}} {{1 1} {1 1}}}

# table checks of the specification
test bobuf-2.1 {the default specification passes the buffer's table check} {
    tables_verdict $spec
} ok

test bobuf-2.2 {IBUF of an odd count of units fails and names buffer.ibuf_ua, 2 uA passes} {
    lmap ibuf {1.5 0.5 2.5 2 1 3} {
        tables_verdict [with_buffer ibuf_ua $ibuf]
    }
} {{case.spec: buffer.ibuf_ua: expected an even number of units of buffer.unit_ua (0.5 uA), got 1.5 uA} {case.spec: buffer.ibuf_ua: expected an even number of units of buffer.unit_ua (0.5 uA), got 0.5 uA} {case.spec: buffer.ibuf_ua: expected an even number of units of buffer.unit_ua (0.5 uA), got 2.5 uA} ok ok ok}

test bobuf-2.3 {IBUF of a fraction of units fails, just past a whole count too} {
    lmap ibuf {1.25 2.001 1.999} {
        string match "case.spec: buffer.ibuf_ua: expected an even number of units*got $ibuf uA" \
            [tables_verdict [with_buffer ibuf_ua $ibuf]]
    }
} {1 1 1}

test bobuf-2.4 {a bandwidth named for neither output fails and names its entry} {
    lmap name {inductor xwp WP} {
        tables_verdict [with_buffer bandwidths [list wp {mhz 12 load_pf 1} wn {mhz 12 load_pf 1} $name {mhz 30 load_pf 0.7}]]
    }
} {{case.spec: buffer.bandwidths.inductor: expected a name that starts with wp or wn, alone or followed by _ and a word, for the output it loads} {case.spec: buffer.bandwidths.xwp: expected a name that starts with wp or wn, alone or followed by _ and a word, for the output it loads} {case.spec: buffer.bandwidths.WP: expected a name that starts with wp or wn, alone or followed by _ and a word, for the output it loads}}

test bobuf-2.5 {a missing bandwidth of W+ or of W- fails and names buffer.bandwidths} {
    list [tables_verdict [with_buffer bandwidths {wn {mhz 12 load_pf 1} wn_inductor {mhz 30 load_pf 0.7}}]] \
        [tables_verdict [with_buffer bandwidths {wp {mhz 12 load_pf 1} wp_fast {mhz 30 load_pf 0.7}}]]
} {{case.spec: buffer.bandwidths: expected a bandwidth of output wp, got none} {case.spec: buffer.bandwidths: expected a bandwidth of output wn, got none}}

test bobuf-2.6 {the case files read as specifications and fail the table check on the buffer key} {
    lmap {name key} {ibuf_odd buffer.ibuf_ua ibuf_fraction buffer.ibuf_ua bw_name buffer.bandwidths.inductor
            no_wp buffer.bandwidths} {
        set file [file join $cases bobuf_$name.spec]
        set case [cisizer::spec::read $file]
        catch {cisizer::cells::bobuf::check_tables $case $file data/gmid} message
        string match "$file: $key: expected *" $message
    }
} {1 1 1 1}

test bobuf-2.7 {the size command refuses each case file with one line naming the key and writes nothing} -body {
    lmap {name key} {ibuf_odd buffer.ibuf_ua ibuf_fraction buffer.ibuf_ua bw_name buffer.bandwidths.inductor
            no_wp buffer.bandwidths} {
        set out [file join $scratch refused_$name]
        lassign [cisizer_run size -spec tests/cases/bobuf_$name.spec -out $out] status output
        list $status [file exists $out] [regexp "^cisizer: \\S+bobuf_$name.spec: [string map {. \\.} $key]: expected " $output] \
            [llength [split $output \n]]
    }
} -output * -match glob -result {{1 0 1 1} {1 0 1 1} {1 0 1 1} {1 0 1 1}}

# headroom refusal of the size step
proc least_at {case corner} {
    global cornerTables devices
    set rows [cisizer::cells::bobuf::margins $case [dict get $cornerTables $corner] $devices \
        [dict get $case buffer unit_ua] [dict get $case corners $corner vdd_v]]
    lindex [cisizer::operating::tightest $rows 1] 0
}

proc with_supply {corner vdd} {
    global spec
    set case $spec
    dict set case corners $corner vdd_v $vdd
    return $case
}

# Find the ss_hot supply where the least margin crosses 0 by bisection.
# MNS has the least margin at 3.0 V, but its V_DS does not move with the
# supply, so the crossing comes at a tail.
proc crossing {} {
    set low 2.0
    set high 3.0
    for {set pass 0} {$pass < 40} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [least_at [with_supply ss_hot $middle] ss_hot] margin] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

set atDefault [least_at $spec ss_hot]
set supplyEdge [crossing]
set tailRow [lindex [lsort -real -index 1 [lmap row [cisizer::cells::bobuf::margins $spec \
    [dict get $cornerTables ss_hot] $devices 0.5 3.0] {
    if {![string match MPT* [dict get $row device]]} continue
    list [dict get $row device] [dict get $row margin]
}]] 0]

test bobuf-3.1 {the least margin at ss_hot is MNS, and the crossing lies about the least tail margin under 3.0 V} {
    list [dict get $atDefault device] [format %.3f [dict get $atDefault margin]] [lindex $tailRow 0] \
        [format %.3f [lindex $tailRow 1]] [expr {abs($supplyEdge - (3.0 - [lindex $tailRow 1])) < 0.01}]
} {MNS 0.147 MPT2 0.374 1}

test bobuf-3.2 {the default design passes the headroom check} -body {
    llength [cisizer::cells::bobuf::operating_check $spec data/gmid $devices]
} -output {*IN at VCM +- 0.3 V*MNS   ss_hot*} -match glob -result 33

test bobuf-3.3 {the ss_hot supply 10 mV under the crossing is refused at the tail and corner} -body {
    set case [with_supply ss_hot [expr {$supplyEdge - 0.01}]]
    puts [format "bobuf test: headroom check with ss_hot at %.4f V, 10 mV under the crossing" [expr {$supplyEdge - 0.01}]]
    set named [dict get [least_at $case ss_hot] device]
    set failed [catch {cisizer::cells::bobuf::operating_check $case data/gmid $devices} message]
    list $failed $named [regexp "^size: $named at ss_hot: V_DS \[0-9.\]+ V is under the \[0-9.\]+ V it needs with IN at VCM \\+- 0\\.3 V .*; no sizes written$" $message]
} -output * -match glob -result {1 MPT2 1}

test bobuf-3.4 {the ss_hot supply 10 mV over the crossing passes} -body {
    set case [with_supply ss_hot [expr {$supplyEdge + 0.01}]]
    puts [format "bobuf test: headroom check with ss_hot at %.4f V, 10 mV over the crossing" [expr {$supplyEdge + 0.01}]]
    set rows [cisizer::cells::bobuf::operating_check $case data/gmid $devices]
    list [llength $rows] [format %.3f [dict get [least_at $case ss_hot] margin]]
} -output * -match glob -result {33 0.0*}

# -3 dB frequency
test bobuf-4.1 {with a far pole and no loss the -3 dB frequency is gm / 2 pi C} {
    list [format %.3f [expr {[cisizer::cells::bobuf::corner_frequency 100 0 1e15 1e-12] / 1e6}]] \
        [format %.3f [expr {100e-6 / (2 * $pi * 1e-12) / 1e6}]]
} {15.915 15.915}

test bobuf-4.2 {with a loss g the -3 dB frequency is (gm + g) / 2 pi C} {
    list [format %.3f [expr {[cisizer::cells::bobuf::corner_frequency 100 25 1e15 1e-12] / 1e6}]] \
        [format %.3f [expr {125e-6 / (2 * $pi * 1e-12) / 1e6}]] \
        [format %.4f [cisizer::cells::bobuf::response 100 25 1e15 1e-12 0.0]]
} {19.894 19.894 0.6400}

test bobuf-4.3 {a response that never falls fails} -body {
    cisizer::cells::bobuf::corner_frequency 100 0 1e15 0
} -returnCodes error -result {the buffer response does not fall by 3 dB below 100 GHz}

# By hand 1 uS into 1 uF has its -3 dB point at 0.159 Hz, under the 1 kHz
# where the search starts.
test bobuf-4.4 {a response that falls below 1 kHz fails rather than reading 1 kHz} -body {
    cisizer::cells::bobuf::corner_frequency 1 0 1e15 1e-6
} -returnCodes error -match glob -result {*}

# W- model. With an ideal mirror, no tail capacitance and an ideal
# follower, W- is gm / (g1 + s C1 + gm) and falls by 3 dB at gm / 2 pi C1.
set plain {gm_us 20 mirror_us 1e9 diode_ff 0 gate_ff 0 filter_ohm 0 tail_ff 0 g1_us 1e-9 c1_ff 100
    coupling_ff 0 follower_us 1e9 output_us 0 inner_ff 0}

test bobuf-4.5 {an ideal W- loop falls by 3 dB at gm / 2 pi C1} {
    list [format %.3f [expr {[cisizer::cells::bobuf::wn_corner_frequency $plain 0.0] / 1e6}]] \
        [format %.3f [expr {20e-6 / (2 * $pi * 100e-15) / 1e6}]]
} {31.831 31.831}

test bobuf-4.6 {above the filter pole the mirror drops out and the loop has half its gm} {
    set filtered [dict replace $plain gate_ff 1000 filter_ohm 1e9]
    near [cisizer::cells::bobuf::wn_corner_frequency $filtered 0.0] [expr {10e-6 / (2 * $pi * 100e-15)}] 0.1
} 1

test bobuf-4.7 {a grounded tail steers the VCM side's current into N and restores the whole gm} {
    set grounded [dict replace $plain gate_ff 1000 filter_ohm 1e9 tail_ff 1e9]
    format %.3f [expr {[cisizer::cells::bobuf::wn_corner_frequency $grounded 0.0] / 1e6}]
} 31.831

# By hand the DC gain is 1 / (1 + g1 / gm) = 20 / 20.1 with g1 = 0.1 uS
test bobuf-4.8 {the DC gain falls short of 1 by g1 over gm} {
    format %.5f [cisizer::cells::bobuf::wn_gain [dict replace $plain g1_us 0.1] 0.0 0.0]
} 0.99502

test bobuf-4.9 {a W- that keeps its gain past 100 GHz fails} -body {
    cisizer::cells::bobuf::wn_corner_frequency [dict replace $plain c1_ff 1e-6] 0.0
} -returnCodes error -match glob -result {*does not fall by 3 dB below 100 GHz*}

# With a 300 uS follower into 1 pF, W- is 1 / (1 + s / wc + s^2 / (wc p2))
# with wc = 2e8 and p2 = 3e8 rad/s; |H|^2 = 1/2 at w^2 = y, the root of
# y^2 / a^2 + y (1 / wc^2 - 2 / a) - 1 = 0 with a = wc p2, 44.12 MHz.
test bobuf-4.10 {a follower into a load makes the loop two-pole, as the closed form gives} {
    set a [expr {2e8 * 3e8}]
    set b [expr {1.0 / 4e16 - 2.0 / $a}]
    set y [expr {(-$b + sqrt($b * $b + 4.0 / ($a * $a))) / (2.0 / ($a * $a))}]
    set hand [expr {sqrt($y) / (2 * $pi)}]
    list [format %.2f [expr {$hand / 1e6}]] \
        [near [cisizer::cells::bobuf::wn_corner_frequency [dict replace $plain follower_us 300] 1e-12] $hand 0.1]
} {44.12 1}

# check comparison
# Keep the file running when predict fails, so that only the tests that
# read its figures fail
if {[catch {cisizer::cells::bobuf::predict $spec $sized} predictions]} {
    puts "bobuf test: predict failed: $predictions"
    set predictions {}
}
set handPredictions {corner tt sizing_corner ss_hot gain_wp 0.9948 gain_wn -0.9993 gm_wp_us 101.7 gm_wn_us 33.6
    bw_mhz {wp 17.42 wn 45.54 wn_inductor 51.89} offset_wp_mv -1.81 offset_wn_mv -1.15
    supply_ua {total 48.0 branches {{PB diode} 0.5 {W+ tail} 10.5 {W- input tail} 8.0 {W- feedback tail} 8.0
        {W- level shift} 1.0 {W- output follower} 20.0}}}

# Make the run figures that match a prediction
proc figures_of {predictions} {
    dict create \
        gain [dict create wp [dict get $predictions gain_wp] wn [dict get $predictions gain_wn] \
            gm_wp_us [dict get $predictions gm_wp_us] gm_wn_us [dict get $predictions gm_wn_us]] \
        bw_wp [dict create wp_mhz [dict get $predictions bw_mhz wp]] \
        bw_wn [dict create wn_mhz [dict get $predictions bw_mhz wn]] \
        bw_wn_inductor [dict create wn_mhz [dict get $predictions bw_mhz wn_inductor]] \
        offset [dict create wp_mv [dict get $predictions offset_wp_mv] wn_mv [dict get $predictions offset_wn_mv]] \
        supply [dict create idd_ua [dict get $predictions supply_ua total]]
}

# compared figures: prediction key, run figure, row figure and row condition
set compared {
    gain_wp        {{gain_wp}                 {gain wp}               gain_wp   tt}
    gain_wn        {{gain_wn}                 {gain wn}               gain_wn   tt}
    gm_wp          {{gm_wp_us}                {gain gm_wp_us}         gm_us     W+}
    gm_wn          {{gm_wn_us}                {gain gm_wn_us}         gm_us     W-}
    bw_wp          {{bw_mhz wp}               {bw_wp wp_mhz}          bw_mhz    {W+ 1 pF}}
    bw_wn          {{bw_mhz wn}               {bw_wn wn_mhz}          bw_mhz    {W- 1 pF}}
    bw_wn_inductor {{bw_mhz wn_inductor}      {bw_wn_inductor wn_mhz} bw_mhz    {W- 0.7 pF}}
    supply         {{supply_ua total}         {supply idd_ua}         supply_ua ff_cold}
}

# Compare one figure and return its error in percent and verdict
proc judge {name simulated} {
    global spec handPredictions compared
    lassign [dict get $compared $name] key run figure condition
    set figures [figures_of $handPredictions]
    dict set figures {*}$run $simulated
    set results [cisizer::cells::bobuf::results $spec $figures]
    foreach row [cisizer::check::compare bobuf $handPredictions $results] {
        if {[dict get $row figure] eq $figure && [dict get $row code] eq $condition} {
            return [list [format %.2f [expr {100 * [dict get $row error]}]] [dict get $row ok]]
        }
    }
    return "no row $figure at $condition"
}

proc off_by {predicted percent} {
    expr {$predicted / (1.0 + $percent / 100.0)}
}

# Judge a figure just inside and just past its limit on both sides
proc both_sides {name limit} {
    global handPredictions compared
    set predicted [dict get $handPredictions {*}[lindex [dict get $compared $name] 0]]
    set inside [expr {$limit - 0.1}]
    set past [expr {$limit + 0.1}]
    lmap percent [list $inside $past -$inside -$past] {
        judge $name [off_by $predicted $percent]
    }
}

# Make results with the given relative errors of the named figures
proc results_off {errors} {
    global spec handPredictions compared
    set figures [figures_of $handPredictions]
    foreach {name error} $errors {
        lassign [dict get $compared $name] key run
        dict set figures {*}$run [expr {[dict get $handPredictions {*}$key] / (1.0 + $error)}]
    }
    cisizer::cells::bobuf::results $spec $figures
}

test bobuf-5.1 {the hand predictions have the keys that predict gives} {
    list [lsort [dict keys $predictions]] [lsort [dict keys [dict get $predictions bw_mhz]]] \
        [expr {[lsort [dict keys $predictions]] eq [lsort [dict keys $handPredictions]]}] \
        [dict get $predictions supply_ua branches]
} {{bw_mhz corner gain_wn gain_wp gm_wn_us gm_wp_us offset_wn_mv offset_wp_mv sizing_corner supply_ua} {wn wn_inductor wp} 1 {{PB diode} 0.5 {W+ tail} 10.5 {W- input tail} 8.0 {W- feedback tail} 8.0 {W- level shift} 1.0 {W- output follower} 20.0}}

test bobuf-5.2 {the tt predictions match the size step's printed figures} {
    list {*}[lmap {key format} {gain_wp %.4f gain_wn %.4f gm_wp_us %.1f gm_wn_us %.1f offset_wp_mv %.2f offset_wn_mv %.2f} {
        format $format [dict get $predictions $key]
    }] {*}[lmap name {wp wn wn_inductor} {format %.2f [dict get $predictions bw_mhz $name]}] \
        [dict get $predictions supply_ua total]
} {0.9948 -0.9993 101.7 33.6 -1.81 -1.15 17.42 45.54 51.89 48.0}

test bobuf-5.3 {the W+ gain 1.9 % off passes and 2.1 % fails, high and low} {
    both_sides gain_wp 2
} {{1.90 1} {2.10 0} {-1.90 1} {-2.10 0}}

test bobuf-5.4 {the W- gain 1.9 % off passes and 2.1 % fails, high and low, with its sign} {
    list [both_sides gain_wn 2] [expr {[dict get $handPredictions gain_wn] < 0}]
} {{{1.90 1} {2.10 0} {-1.90 1} {-2.10 0}} 1}

test bobuf-5.5 {a W- gain simulated with the wrong sign fails, though its magnitude matches} {
    list [judge gain_wn 0.9993] [judge gain_wp -0.9948]
} {{-200.00 0} {-200.00 0}}

test bobuf-5.6 {the gm of W+ and of W- 14.9 % off passes and 15.1 % fails, high and low} {
    list [both_sides gm_wp 15] [both_sides gm_wn 15]
} {{{14.90 1} {15.10 0} {-14.90 1} {-15.10 0}} {{14.90 1} {15.10 0} {-14.90 1} {-15.10 0}}}

test bobuf-5.7 {each bandwidth row 14.9 % off passes and 15.1 % fails, high and low} {
    lmap name {bw_wp bw_wn bw_wn_inductor} {both_sides $name 15}
} [lrepeat 3 {{14.90 1} {15.10 0} {-14.90 1} {-15.10 0}}]

test bobuf-5.8 {the supply 9.9 % off passes and 10.1 % fails, high and low} {
    both_sides supply 10
} {{9.90 1} {10.10 0} {-9.90 1} {-10.10 0}}

test bobuf-5.9 {the comparison has eight rows, none off when the figures match} {
    set rows [cisizer::check::compare bobuf $handPredictions [results_off {}]]
    list [llength $rows] [lmap row $rows {dict get $row code}] [cisizer::check::passed $rows]
} {8 {tt tt W+ W- {W+ 1 pF} {W- 1 pF} {W- 0.7 pF} ff_cold} 1}

test bobuf-5.10 {the worst gm row is picked in either order} {
    lmap errors {{gm_wp 0.05 gm_wn -0.09} {gm_wp -0.09 gm_wn 0.05}} {
        dict get [cisizer::check::worst [cisizer::check::compare bobuf $handPredictions [results_off $errors]]] gm_us code
    }
} {W- W+}

test bobuf-5.11 {the worst bandwidth row is picked first, in the middle or last} {
    lmap errors {{bw_wp 0.09 bw_wn 0.02 bw_wn_inductor -0.05} {bw_wp 0.02 bw_wn -0.09 bw_wn_inductor 0.05}
            {bw_wp 0.02 bw_wn -0.05 bw_wn_inductor -0.09}} {
        dict get [cisizer::check::worst [cisizer::check::compare bobuf $handPredictions [results_off $errors]]] bw_mhz code
    }
} {{W+ 1 pF} {W- 1 pF} {W- 0.7 pF}}

test bobuf-5.12 {the row and worst lines name the condition, not a code} {
    set lines [cisizer::check::summary bobuf $handPredictions [results_off {bw_wn_inductor 0.2 gm_wn 0.05}]]
    list [lindex $lines end] [lsearch -all -inline $lines "*code*"] \
        [regexp {^check: bw +W- 0\.7 pF  predicted .* MISS$} [lsearch -inline $lines "check: bw *W- 0.7*"]] \
        [lsearch -inline $lines "check: worst bw*"] [lsearch -inline $lines "check: worst gm*"]
} {{check: FAIL} {} 1 {check: worst bw at W- 0.7 pF: error +20.0 % (limit 15 %) MISS} {check: worst gm at W-: error +5.0 % (limit 15 %) ok}}

# prediction and result checks
proc predictions_error {args} {
    global spec handPredictions
    set changed $handPredictions
    foreach {key value} $args {
        if {$value eq "unset"} {
            dict unset changed {*}$key
        } else {
            dict set changed {*}$key $value
        }
    }
    if {[catch {cisizer::cells::bobuf::verify_predictions $spec $changed} message]} {
        return $message
    }
    return ok
}

test bobuf-6.1 {the hand predictions pass their check} {
    predictions_error
} ok

test bobuf-6.2 {a missing prediction fails and names it} {
    list [predictions_error gain_wn unset] [predictions_error {bw_mhz wn_inductor} unset] \
        [predictions_error {supply_ua total} unset]
} {{gain_wn: expected a number, got ''} {bw_mhz.wn_inductor: expected a number, got ''} {supply_ua.total: expected a number, got ''}}

test bobuf-6.3 {a garbled prediction fails and names it} {
    list [predictions_error gm_wp_us 101.7x] [predictions_error offset_wn_mv -3.6.1] \
        [predictions_error {bw_mhz wp} 17,42] [predictions_error gm_wn_us 0]
} {{gm_wp_us: expected a number, got '101.7x'} {offset_wn_mv: expected a number, got '-3.6.1'} {bw_mhz.wp: expected a number, got '17,42'} {gm_wn_us: expected a number above 0, got '0'}}

proc results_error {args} {
    set changed [results_off {}]
    foreach {key value} $args {
        if {$value eq "unset"} {
            dict unset changed {*}$key
        } else {
            dict set changed {*}$key $value
        }
    }
    if {[catch {cisizer::cells::bobuf::verify_results $changed} message]} {
        return $message
    }
    return ok
}

test bobuf-6.4 {results with a missing figure fail and name it} {
    list [results_error] [results_error gain_wp unset] [results_error {bw wn mhz} unset] \
        [results_error {supply ua} unset] [results_error bw {}]
} {ok {gain_wp: expected a number, got ''} {bw.wn.mhz: expected a number, got ''} {supply.ua: expected a number, got ''} {bw: no bandwidth}}

test bobuf-6.5 {results with a garbled figure fail and name it} {
    list [results_error gain_wn -0.99x] [results_error {bw wp load_pf} 1p] [results_error {supply ua} nan]
} {{gain_wn: expected a number, got '-0.99x'} {bw.wp.load_pf: expected a number, got '1p'} {supply.ua: expected a number, got 'nan'}}

test bobuf-6.6 {gathering the results fails on a missing run figure and names it} {
    lmap run {{bw_wn_inductor wn_mhz} {gain gm_wn_us} {supply idd_ua} {offset}} {
        set figures [figures_of $handPredictions]
        dict unset figures {*}$run
        catch {cisizer::cells::bobuf::results $spec $figures} message
        string match "*\"[lindex $run end]\"*" $message
    }
} {1 1 1 1}

test bobuf-6.7 {a bandwidth or supply prediction of zero or below fails and names it} {
    list [predictions_error {bw_mhz wp} 0] [predictions_error {bw_mhz wn_inductor} -42.85] \
        [predictions_error {supply_ua total} 0] [predictions_error gm_wn_us -1]
} {{bw_mhz.wp: expected a number above 0, got '0'} {bw_mhz.wn_inductor: expected a number above 0, got '-42.85'} {supply_ua.total: expected a number above 0, got '0'} {gm_wn_us: expected a number above 0, got '-1'}}

# bench texts
set decks [cisizer::cells::bobuf::decks $spec [cisizer::cells::bobuf::ports]]

test bobuf-7.1 {the benches list the figures each prints} {
    cisizer::cells::bobuf::benches
} {bw {wp_mhz wn_mhz} gain {wp wn} offset {wp_mv wn_mv} lin err_pct supply idd_ua}

test bobuf-7.2 {every deck gets VCM 1.4, IBUF 2u and no placeholder left} {
    lmap {name deck} $decks {
        set text [dict get $deck text]
        list $name [regexp -line {^VCM vcm 0 1\.4$} $text] [regexp -line {^IB0 vdd_src ibuf 2u$} $text] \
            [string first @ $text]
    }
} {{bw 1 1 -1} {gain 1 1 -1} {offset 1 1 -1} {lin 1 1 -1} {supply 1 1 -1}}

test bobuf-7.3 {the instance line takes the supply net of each bench} {
    lmap {name deck} $decks {
        list $name [regexp -inline -line {^X1 .*$} [dict get $deck text]]
    }
} {{bw {{X1 vdd_src vss in vcm wp wn ibuf bobuf}}} {gain {{X1 vdd_src vss in vcm wp wn ibuf bobuf}}} {offset {{X1 vdd_src vss in vcm wp wn ibuf bobuf}}} {lin {{X1 vdd_src vss in vcm wp wn ibuf bobuf}}} {supply {{X1 vdd vss in vcm wp wn ibuf bobuf}}}}

test bobuf-7.4 {the input sits at VCM in every deck} {
    lmap {name deck} $decks {
        regexp -inline -line {^(?:VIN|BIN) .*$} [dict get $deck text]
    }
} {{{VIN in 0 dc 1.4 ac 1}} {{VIN in 0 dc 1.4 ac 1}} {{VIN in 0 1.4}} {{BIN in 0 v = 1.4 + v(step) * {swing}}} {{VIN in 0 1.4}}}

test bobuf-7.5 {the pins follow the port order given} {
    regexp -inline -line {^X1 .*$} [dict get [cisizer::cells::bobuf::decks $spec {IBUF WN WP VCM IN VSS VDD}] supply text]
} {{X1 ibuf wn wp vcm in vss vdd bobuf}}

test bobuf-7.6 {a port list that differs from the cell's ports fails} {
    lmap ports {{VDD VSS IN VCM WP WN} {VDD VSS IN VCM WP WN IBUF VB} {VDD VSS IN VCM WP WN IB} {VDD VDD VSS IN VCM WP WN IBUF}} {
        catch {cisizer::cells::bobuf::decks $spec $ports} message
        string match "ports '$ports' are not the ports IBUF, IN, VCM, VDD, VSS, WN, WP" $message
    }
} {1 1 1 1}

cleanupTests

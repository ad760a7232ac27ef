# Balanced buffer layout

drc off
source [file join [file dirname [info script]] lib rows.tcl]
source [file join [file dirname [info script]] lib passives.tcl]
source [file join [file dirname [info script]] lib sizes.tcl]
set output [sizes::output bobuf]

# Parts of two and three fingers let the tails share one common-centroid
# array, and single legs let the IBUF diodes and MNS cross over two rows.
set parts {MPT1 7 MPT2 8 MPT3 8 MPT4 20 MNRA 2 MNRB 2 MNS 2}

# Tiers from top to bottom. The tail array is point-symmetric about its
# centre, except that one part of MPT1 faces MPB and MPS across it. A tap
# splits every tail row, because no P+ in the well may lie more than 20 um
# from a tie (LU.a), and each tail row holds at most four drain nets, to
# keep its channel short.
set floorplan {
    {
        {name tailp rows {
            {MPT4_1 MPT2_1 MPT3_1 TAP MPT2_2 MPT3_2 MPT4_2}
            {MPT4_3 MPT1_1 MPT4_4 TAP MPT1_2 MPT4_5}
            {MPT3_3 MPT4_6 MPT2_3 TAP MPT3_4 MPT4_7 MPT2_4}
            {MPT1_3 MPT4_8 MPT4_9 TAP MPT1_4 MPT4_10}
            {MPT4_11 MPS MPB TAP MPT4_12 MPT4_13 MPT1_5}
            {MPT2_5 MPT4_14 MPT3_5 TAP MPT2_6 MPT4_15 MPT3_6}
            {MPT4_16 MPT1_6 TAP MPT4_17 MPT1_7 MPT4_18}
            {MPT4_19 MPT3_7 MPT2_7 TAP MPT3_8 MPT2_8 MPT4_20}
        }}
    }
    {
        {name pairwp rows {{M1A M2A} {M2B M1B}}}
        {name pairwn rows {{M5A M6A M6B M5B} {M8A M7A M7B M8B}}}
        {name follower rows {{M11A M11B} {MSH}}}
    }
    {
        {name loadwp rows {{M3A M4A} {M4B M3B}}}
        {name refn rows {{MNRA_1 MNS_1 MNRB_1} {MNB} {MNRB_2 MNS_2 MNRA_2}}}
    }
    {
        {name loadwn rows {{M9A M10A} {M10B M9B}}}
    }
}

# IN faces the core's Z when the buffer is placed left of the core
set rows::sides {IN right}

# Draw and write the cell
proc draw_cell {devices ports floorplan output} {
    global parts
    dict for {name count} $parts {
        set devices [rows::split $devices $name $count]
    }
    puts "bobuf layout: drawing [dict size $devices] devices"
    set ends [rows::build bobuf_draw $devices $ports $floorplan]

    # Put the level-shift MIM against the right side, over MSH rather than
    # the W- pairs, and the mirror-gate filter below the rows.
    set extblock [passives::build $devices $ends {CS right}]
    lassign [passives::write bobuf_draw bobuf $output $extblock] - - width height
    puts [format "bobuf layout: %.2f um x %.2f um drawn, %.0f um2, written to %s" \
        [expr {$width / 200.0}] [expr {$height / 200.0}] [expr {$width * $height / 40000.0}] $output]
}

# Leave Magic with a failing status on any error, so that make stops
if {[catch {
    lassign [sizes::read bobuf] ports devices
    draw_cell $devices $ports $floorplan $output
} message]} {
    puts stderr "bobuf layout: $message"
    exit 1
}
quit -noprompt

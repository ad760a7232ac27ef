# Balanced buffer layout

drc off
source [file join [file dirname [info script]] lib rows.tcl]
source [file join [file dirname [info script]] lib sizes.tcl]
set output [sizes::output bobuf]

# Parts of three fingers let the tails share one common-centroid array,
# and single legs let the IBUF diodes cross over two rows.
set parts {MPT1 7 MPT2 12 MPT3 12 MNRA 2 MNRB 2}

# Tiers from top to bottom. The tail array is point-symmetric about its
# centre, except MPB and one part of MPT1, which take the two middle places.
# A tap splits every tail row, because no P+ in the well may lie more than
# 20 um from a tie (LU.a).
set floorplan {
    {
        {name pairwp rows {{M1A M2A} {M2B M1B}}}
        {name pairwn rows {{M5A M6A M6B M5B} {M8A M7A M7B M8B}}}
    }
    {
        {name loadn rows {{M3A M4A} {M4B M3B} {M9A M10A} {M10B M9B}}}
        {name refn rows {{MNRA_1 MNRB_1} {MNB} {MNRB_2 MNRA_2}}}
    }
    {
        {name tailp rows {
            {MPT2_1 MPT3_1 TAP MPT1_1 MPT2_2}
            {MPT3_2 MPT2_3 TAP MPT2_4 MPT3_3}
            {MPT1_2 MPT3_4 TAP MPT2_5 MPT1_3}
            {MPT3_5 MPT2_6 TAP MPB MPT3_6}
            {MPT3_7 MPT1_4 TAP MPT2_7 MPT3_8}
            {MPT1_5 MPT2_8 TAP MPT3_9 MPT1_6}
            {MPT3_10 MPT2_9 TAP MPT2_10 MPT3_11}
            {MPT2_11 MPT1_7 TAP MPT3_12 MPT2_12}
        }}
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
    rows::build bobuf_draw $devices $ports $floorplan
    lassign [rows::write bobuf_draw bobuf $output] - - width height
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

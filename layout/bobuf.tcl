# Balanced buffer layout

drc off
source [file join [file dirname [info script]] lib rows.tcl]
source [file join [file dirname [info script]] lib passives.tcl]
source [file join [file dirname [info script]] lib sizes.tcl]
set output [sizes::output bobuf]

set parts {MPT1 7 MPT2 8 MPT3 8 MPT4 8 MNRA 2 MNRB 2 M9A 2 M9B 2}

set floorplan {
    {
        {name output flip {1 3} rows {
            {MPT4_1 TAP MPT4_2}
            {MPT4_3 TAP MPT4_4}
            {MPT4_5 TAP MPT4_6}
            {MPT4_7 MPS TAP MPT4_8}
        }}
    }
    {
        {name pairwp rows {{M1A M2A} {M2B M1B}}}
        {name pairwn rows {{M7A M8A M8B M7B} {M5A M6A M6B M5B}}}
        {name follower align left valign top bare {1} rows {{M11A M11B} {MSH}}}
    }
    {
        {name loadwp rows {{M3A M4A} {M4B M3B}}}
        {name refn rows {{MNRA_1 MNB MNRB_1} {MNS} {MNRB_2 MNRA_2}}}
    }
    {
        {name loadwn flip {0} rows {{M9A_1 M10A M9A_2} {M9B_1 M10B M9B_2}}}
    }
    {
        {name tailp flip {1 3} rows {
            {MPT2_1 MPT1_1 MPT3_1 TAP MPT1_2 MPT2_2}
            {MPT3_2 MPT2_3 TAP MPT1_3 MPT2_4 MPT3_3}
            {MPT3_4 MPT1_4 TAP MPB MPT3_5}
            {MPT3_6 MPT2_5 MPT1_5 TAP MPT2_6 MPT3_7}
            {MPT2_7 MPT1_6 TAP MPT3_8 MPT1_7 MPT2_8}
        }}
    }
}

set rows::critical {N GF WN}
set rows::guard 3

# The supply trunks run the cell's height, so each covers three columns
set rows::power {VDD VSS}
set rows::spread 1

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

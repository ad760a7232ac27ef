# CCCII+ core layout

# output and inputs
drc off
source [file join [file dirname [info script]] lib rows.tcl]
source [file join [file dirname [info script]] lib passives.tcl]
source [file join [file dirname [info script]] lib sizes.tcl]
set output [sizes::output cccii]

# Tiers from top to bottom, each a list of groups side by side. Each
# mirror sits in the tier next to the quad half that drives it, and each
# quad group holds the standing-current cascode that shares its drain net.
set floorplan {
    {
        {name standp rows {{MPIR MPCI} {MPIS}}}
        {name mirrorp rows {{MPXOA MPXIA} {MPXIB MPXOB}}}
        {name biasp rows {{MPXC MPC1 MPC2} {MPS MPB MPCB}}}
    }
    {
        {name quadp rows {{M2A M4A} {M4B M2B MPISC}}}
        {name quadn rows {{M1A M3A} {M3B M1B MNISC}}}
        {name cascn rows {{MNBC MNPC} {MNIRC MNIPC MNC2 MNC1}}}
    }
    {
        {name mirrorn rows {{MNXOA MNXIA} {MNXIB MNXOB} {MNXC}}}
        {name biasn rows {{MNS MNCB} {MNB} {MNP}}}
    }
    {
        {name standn rows {{MNIR MNCI} {MNIS MNIP}}}
    }
}

# widely spaced phase nets
set rows::critical {ND PD G2 G1}

# Draw and write the cell
proc draw_cell {devices ports floorplan output} {
    puts "cccii layout: drawing [dict size $devices] devices"
    set ends [rows::build cccii_draw $devices $ports $floorplan]

    # feedforward MIM over the rows, resistor below them
    set extblock [passives::build $devices $ends]
    lassign [passives::write cccii_draw cccii $output $extblock] - - width height
    puts [format "cccii layout: %.2f um x %.2f um drawn, written to %s" \
        [expr {$width / 200.0}] [expr {$height / 200.0}] $output]
}

# Leave Magic with a failing status on any error, so that make stops
if {[catch {
    lassign [sizes::read cccii] ports devices
    draw_cell $devices $ports $floorplan $output
} message]} {
    puts stderr "cccii layout: $message"
    exit 1
}
quit -noprompt
